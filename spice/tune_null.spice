.subckt tune_null rfp rfn lop lon clk rst_n outp outn done vdd vss
xch rfp rfn lop lon outp outn cal done sign m5 m4 m3 m2 m1 m0 strobe cmp vdd vss channel
xclk clk strobe_en strobe clk_dly vdd vss clk_buf
xsar rst_n cmp clk_dly done cal strobe_en sign m5 m4 m3 m2 m1 m0 vdd vss sar_logic

* wire loads
cwst strobe vss 20f
cwcd clk_dly vss 10f
cwcmp cmp vss 10f
cwcal cal vss 40f
.ends tune_null
