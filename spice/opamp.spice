* kowhai_opamp: bias and core
.subckt kowhai_opamp vdd vss ibias inp inn out
xbias vdd vss ibias vbp vbpc vbn vbnc vbtp vbtn kowhai_bias
xcore vdd vss inp inn out vbp vbpc vbn vbnc vbtp vbtn kowhai_core
.ends kowhai_opamp
