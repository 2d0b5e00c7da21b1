* uplatile__tap_1 schematic
* The ties are wires: VPB to VPWR through an ntap, VNB to VGND through a ptap.
.subckt uplatile__tap_1 VGND VNB VPB VPWR
.ends uplatile__tap_1
