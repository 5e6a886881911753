* The cells of bench amp
* stage, extracted by the project
* stage
.subckt stage A B
.ends
* bias
* bias
.subckt bias A
.ends
* sg13g2_buf_2
.subckt sg13g2_buf_2 X A VDD VSS
.ends
