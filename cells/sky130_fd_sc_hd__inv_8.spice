* sky130_fd_sc_hd__inv_8, the project's own netlist from nfet_01v8 and pfet_01v8
* Diffusion areas and perimeters follow the kit's xschem device symbols, where
* w is the total width of nf fingers and a diffusion that fingers share counts once:
* ad = int((nf+1)/2) * w/nf * 0.29, as = int((nf+2)/2) * w/nf * 0.29,
* pd = 2 * int((nf+1)/2) * (w/nf + 0.29), ps = 2 * int((nf+2)/2) * (w/nf + 0.29)

.subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=8 ad=0.754 as=0.9425 pd=7.52 ps=9.4
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
.ends
