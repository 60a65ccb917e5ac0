* net_wiring case: two units and a park cell on bp and lp
.subckt ota_unit inp inn out vdd vss
.ends ota_unit
.subckt park bp lp vdd vss
.ends park
.subckt bpf_biquad vdd vss bp
XGa vcm bp bp vdd vss ota_unit
XGb bp vcm lp vdd vss ota_unit
Xpark bp lp vdd vss park
.ends bpf_biquad
