* channel cells and levels
.include ../../spice/lo_buf.spice
.include ../../spice/mixer_quad.spice
.include ../../spice/rf_cap.spice
.include ../../spice/ota.spice
.include ../../spice/cmfb.spice
.include ../../spice/tia_fb.spice
.include ../../spice/lvl_shift.spice
.include ../../spice/idac.spice
.include ../../spice/strongarm.spice
.include ../../spice/bias.spice
.include ../../spice/tia.spice
.include ../../spice/channel.spice
