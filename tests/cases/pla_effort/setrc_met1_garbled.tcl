# Layer capacitances with the met1 figure garbled
# cap units pf/um
set_layer_rc -layer li1 -capacitance 1.5E-04 -resistance 7.176e-02
set_layer_rc -layer met1 -capacitance 2.0E-0.4 -resistance 8.929e-04
set_layer_rc -layer met2 -capacitance 1.0E-04 -resistance 8.929e-04
