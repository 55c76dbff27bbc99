* sky130_fd_sc_hd__inv_2, the project's own netlist from nfet_01v8 and pfet_01v8
* Diffusion areas and perimeters follow the kit's xschem device symbols, where
* w is the total width of nf fingers and a diffusion that fingers share counts once:
* ad = int((nf+1)/2) * w/nf * 0.29, as = int((nf+2)/2) * w/nf * 0.29,
* pd = 2 * int((nf+1)/2) * (w/nf + 0.29), ps = 2 * int((nf+2)/2) * (w/nf + 0.29)

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
.ends
