# Decks of the existing rings

# Each kit cell, both views, the three ring types, a share, shifts, a batch and the wrongly
# tied nand2_2 of wrong-tie-deck
set corner tt_025C_1v80
set existing_requests [list \
    [list ring::job hd $corner 1.2 1e-9] \
    [list ring::job hdll $corner 1.8 4e-10 -share 7] \
    [list ring::job hd $corner 1.2 1e-9 -view plain] \
    [list ring::job hdll $corner 1.2 1e-9 -view stress] \
    [list ring::job hd $corner 1.0 2e-9 -cell nand2_2] \
    [list ring::job hdll $corner 1.5 1e-9 -cell a21oi_1] \
    [list ring::job hd $corner 1.2 1e-9 -cell mux2_1] \
    [list ring::job hdll $corner 1.8 7e-10 -cell mux2_1 -step_fraction 400] \
    [list ring::job hd $corner 1.2 1e-9 -ring inv_std] \
    [list ring::job hd $corner 0.9 8e-9 -ring npass_i -share 1 -shifts {m.xstage1.xpass.msky130_fd_pr__nfet_01v8 0.03}] \
    [list ring::job hdll $corner 1.2 2e-9 -ring ppass_i] \
    "ring::nominal_job \[[list ring::batch_job hd $corner 1.2 2e-9 {{label nominal set {} restore {}} {label again set {} restore {}}} -ring npass_i]\]" \
    [list apply {{corner} {
        set ties [dict get [lucidring::config cells ring_cells] nand2_2 ties]
        dict set ::lucidring::config cells ring_cells nand2_2 ties {B 0}
        set job [ring::job hd $corner 1.8 1e-9 -cell nand2_2 -step_fraction 50]
        dict set ::lucidring::config cells ring_cells nand2_2 ties $ties
        return $job
    }} $corner]]
