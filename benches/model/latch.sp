model latch: strongarm trip points, latch instances strobed at 20 MHz through clk_buf, searched on dc inputs

* every operating point here fails its first Newton attempt and falls back to gmin stepping, so the
* attempt is skipped
.options noopiter

vdd vdd 0 {vdd}
.csparam high={vdd}

* the channel's output common mode (vcm) from the model bench's dac run
vcm cm 0 {vcm}

* The operating point is the reset state at the end of the channel's 25 ns low phase, and the strobe
* rises 0.5 ns into each run. A 1 GHz strobe leaves the slow corners partly reset, so it is not used.
vclk clk 0 pulse(0 {vdd} 0.5n 30p 30p 24.97n 50n)

* one clk_buf and one latch a draw, each with its own input source
.include latch_instances.sp

.control
set num_threads=1
.include latch_search.ctl
.endc
.end
