* uplatile__conb_1 schematic
* HI comes from the drain of a pfet whose gate is LO, and LO from the drain of an nfet whose gate is HI.
.subckt uplatile__conb_1 HI LO VGND VNB VPB VPWR
XP0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends uplatile__conb_1
