* sky130_fd_sc_hd__nand2_1, the project's own netlist from nfet_01v8 and pfet_01v8
* Diffusion areas and perimeters follow the kit's xschem device symbols:
* ad = int((nf+1)/2) * w/nf * 0.29, as = int((nf+2)/2) * w/nf * 0.29,
* pd = 2 * int((nf+1)/2) * (w/nf + 0.29), ps = 2 * int((nf+2)/2) * (w/nf + 0.29)
* Each device carries its own, as a schematic netlist of the kit does, so the
* node between the series nfets has the diffusion of both.

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
XMN0 Y A stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMN1 stack B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
