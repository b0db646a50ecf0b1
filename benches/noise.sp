preamp noise, an estimate
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* vn_mv is the preamplifier's differential output noise, integrated from
* 10 kHz to 10 GHz (over a hundred times its bandwidth), divided by its
* differential gain at 10 kHz, in mV rms at the input. The latch is clocked
* and ngspice has no periodic noise, so the latch's own noise is left out and
* this stands for the comparator's input-referred noise.

.param vddd = {vdd}
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd 0 0

* inputs at the common mode, latch held in reset
* The source resistors are kept quiet so that only the comparator is counted.
vinp inpdrive 0 dc {vcm} ac 1
vinn inndrive 0 dc {vcm}
rinp inpdrive inp 100 noisy=0
rinn inndrive inn 100 noisy=0
vclk clkdrive 0 0
rclk clkdrive clkin 50
xclkbuf clkin 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

xbias ibias pd vdda 0 bias
xpre inp inn prep pren ibias vdda 0 preamp
xlatch prep pren clk outp outn vdda 0 strongarm
xloadp outp 0 vddd vdda vddd bufp sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1
xloadn outn 0 vddd vdda vddd bufn sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1

* sparse solver, because klu breaks .noise
.options sparse

.control
noise v(prep, pren) vinp dec 50 10k 10g
ac dec 10 10k 100k
let gain = mag(v(prep) - v(pren))
let vn_mv = noise2.onoise_total / gain[0] * 1e3
echo "vn_mv = $&vn_mv"
.endc
.end
