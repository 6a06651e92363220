* kowhai_channel: unity-gain Sallen-Key low-pass around the op-amp
.include opamp.spice
.subckt kowhai_channel vdd vss ibias vin vout narrow
xamp vdd vss ibias inp vout vout kowhai_opamp
xrc vin inp vout vdd vss narrow kowhai_rc
.ends kowhai_channel
