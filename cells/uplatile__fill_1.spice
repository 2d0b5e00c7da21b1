* uplatile__fill_1 schematic
* A filler holds no device.
.subckt uplatile__fill_1 VGND VNB VPB VPWR
.ends uplatile__fill_1
