* Linear stand-in for an output stage: 10 fF from the output to ground and 3 fF from the input to the output
.subckt linear_stage X net1 VDD VSS
c_output X VSS 10f
c_gate net1 X 3f
.ends
