# Kit views of the two libraries

set libraries {
    hd {
        prefix sky130_fd_sc_hd
        netlist {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice}
        netlist_form spice
        cdl {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl}
        liberty {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__${corner}.lib}
        lef {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef}
        verilog {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v}
        signoff_config signoff/lucidring_hd.toml
    }
    hdll {
        prefix sky130_fd_sc_hdll
        netlist {$PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl}
        netlist_form cdl
        cdl {$PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl}
        liberty {$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__${corner}.lib.gz}
        lef {$PDK_ROOT/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef}
        verilog {$PDK_ROOT/sky130_fd_sc_hdll/verilog/sky130_fd_sc_hdll.v}
        signoff_config signoff/lucidring_hdll.toml
    }
}
