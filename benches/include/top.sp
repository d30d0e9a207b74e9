* whole ip with the logic
.include channel.sp
.include ../../spice/clk_buf.spice
.include sg13g2_stdcell.spice
.include ../../spice/sar_logic.spice
.include ../../spice/tune_null.spice
