# Cells to characterise

# Each cell names its inputs and gives each output's Liberty function. The
# netlist is cells/NAME.spice, whose .subckt line gives the ports.
namespace eval ::char {
    variable cells {
        sky130_fd_sc_hd__inv_1 {
            inputs {A}
            outputs {Y "(!A)"}
        }
        sky130_fd_sc_hd__inv_2 {
            inputs {A}
            outputs {Y "(!A)"}
        }
        sky130_fd_sc_hd__inv_4 {
            inputs {A}
            outputs {Y "(!A)"}
        }
        sky130_fd_sc_hd__inv_8 {
            inputs {A}
            outputs {Y "(!A)"}
        }
        sky130_fd_sc_hd__nand2_1 {
            inputs {A B}
            outputs {Y "(!(A & B))"}
        }
        sky130_fd_sc_hd__a21oi_1 {
            inputs {A1 A2 B1}
            outputs {Y "(!((A1 & A2) | B1))"}
        }
    }
}
