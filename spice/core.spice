* kowhai_core: the op-amp without its bias, the drawn cell
.include input_stage.spice
.include summing.spice
.include output_stage.spice
.subckt kowhai_core vdd vss inp inn out vbp vbpc vbn vbnc vbtp vbtn
xin vdd vss inp inn vbp vbtp vbtn outn1 outn2 outp1 outp2 zg zg kowhai_input
* the Miller capacitors return to the folding nodes outn1 and outp1
xsum vdd vss outn1 outn2 outp1 outp2 vbp vbpc vbn vbnc gp gn outn1 outp1 kowhai_summing
xout vdd vss vbp gp gn outn1 outp1 out kowhai_output
.ends kowhai_core
