* zamfly top

.subckt zamfly ref_in clk_out vtile band2 band1 band0 code1 code0 en preset
+ preset_code4 preset_code3 preset_code2 preset_code1 preset_code0
+ word4 word3 word2 word1 word0 depth1 depth0 word_load rstb
+ threshold3 threshold2 threshold1 threshold0 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0
+ trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 trim_c4 trim_c3 trim_c2 trim_c1 trim_c0
+ trim_d4 trim_d3 trim_d2 trim_d1 trim_d0 trim_mode clear release hold_stretch
+ ref fb vctrl pfd_dn trip trip_a trip_b trip_c trip_d trip_seen stretching vdda vddd vss

* loop
xpll ref_in band2 band1 band0 code1 code0 en preset preset_code4 preset_code3 preset_code2 preset_code1 preset_code0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_a clk_b clk_c clk_d ref fb vctrl pfd_dn vdda vss pll

* selector
xselector ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_c clk_d word4 word3 word2 word1 word0 depth1 depth0
+ word_load rstb stretching clk_out vddd vss selector

* droop detector
xaverage vtile vavg vss droop_average
xcomparator vtile vavg clk_a clk_b clk_c clk_d threshold3 threshold2 threshold1 threshold0
+ trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ trim_c4 trim_c3 trim_c2 trim_c1 trim_c0 trim_d4 trim_d3 trim_d2 trim_d1 trim_d0
+ trim_mode clear release hold_stretch trip trip_a trip_b trip_c trip_d trip_seen stretching vdda vss comparator
.ends zamfly
