* sky130_fd_sc_hd__a21oi_1, the project's own netlist from nfet_01v8 and pfet_01v8
* Diffusion areas and perimeters follow the kit's xschem device symbols:
* ad = int((nf+1)/2) * w/nf * 0.29, as = int((nf+2)/2) * w/nf * 0.29,
* pd = 2 * int((nf+1)/2) * (w/nf + 0.29), ps = 2 * int((nf+2)/2) * (w/nf + 0.29)
* Each device carries its own, as a schematic netlist of the kit does.

.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMN0 Y A1 stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN1 stack A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP0 pullup A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 pullup A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 Y B1 pullup VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
