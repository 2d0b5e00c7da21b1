* AND crosspoint with a line that is neither a device nor a subcircuit bound.
.subckt uplatile_pla__and_present PROD LIT FOOT VGND
XN0 PROD LIT FOOT VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 PROD FOOT 1k
.ends uplatile_pla__and_present
