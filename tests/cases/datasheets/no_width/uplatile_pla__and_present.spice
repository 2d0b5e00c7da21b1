* AND crosspoint whose nfet has no W.
.subckt uplatile_pla__and_present PROD LIT FOOT VGND
XN0 PROD LIT FOOT VGND sky130_fd_pr__nfet_01v8 l=0.15
.ends uplatile_pla__and_present
