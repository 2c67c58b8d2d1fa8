# Corner table

set corners {
    tt_025C_1v80 {process tt temp 25 vdd 1.80}
    ss_n40C_1v44 {process ss temp -40 vdd 1.44}
    ff_100C_1v95 {process ff temp 100 vdd 1.95}
    tt_025C_1v20 {process tt temp 25 vdd 1.20 header tt_025C_1v80 arcs ring}
}

# Corners of the written libraries
set library_corners {tt_025C_1v80}

# Operating point of the second Eq. (1) check, which the kit has no Liberty for. Its libraries
# hold only the arc that each cell's ring times (arcs ring).
set check_corners {tt_025C_1v20}
