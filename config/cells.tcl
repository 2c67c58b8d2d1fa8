# Cell table

# Cells of the written libraries and of the committed sample, by short name
set cells {inv_1}
set sample_cells {inv_1}

# Ring pin, side-pin ties and output of each ring cell
set ring_cells {
    inv_1 {input A output Y ties {}}
}
