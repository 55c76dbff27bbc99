# Measured causes of peer differences

# Each entry names a table by cell, related pin, output edge and table kind,
# and gives one sentence on the cause that a run measured. Each was measured
# by running CharLib's own deck for the worst point in ngspice at CharLib's
# step, a quarter of its shortest ramp (4.17 ps), and again at 0.1 ps.
namespace eval ::peer {
    variable causes {
        {sky130_fd_sc_hd__inv_1 A fall transition}
        {The output edge lasts under two of CharLib's steps, and its deck gives 7.03 ps at its step but 6.52 ps at 0.1 ps, where Jetra's table holds 6.52 ps.}
        {sky130_fd_sc_hd__inv_2 A fall transition}
        {The output edge lasts about one of CharLib's steps, and its deck gives 4.76 ps at its step but 4.18 ps at 0.1 ps, where Jetra's table holds 4.18 ps.}
        {sky130_fd_sc_hd__inv_4 A rise transition}
        {The output edge lasts under two of CharLib's steps, and its deck gives 7.62 ps at its step but 7.24 ps at 0.1 ps, where Jetra's table holds 7.24 ps.}
        {sky130_fd_sc_hd__inv_4 A fall delay}
        {Jetra's delay at this point is -0.46 ps, so the difference of 0.03 ps, which CharLib's deck keeps at 0.1 ps (-0.485 ps), is large as a share but lies inside the 0.5 ps floor of Jetra's table bound, and its source is not explained yet.}
        {sky130_fd_sc_hd__inv_4 A fall transition}
        {The output edge lasts under two of CharLib's steps, and its deck gives 6.61 ps at its step but 6.03 ps at 0.1 ps, where Jetra's table holds 6.03 ps.}
        {sky130_fd_sc_hd__inv_8 A fall transition}
        {The output edge lasts under two of CharLib's steps, and its deck gives 7.13 ps at its step but 6.49 ps at 0.1 ps, where Jetra's table holds 6.49 ps.}
    }
}
