comparator gain, bandwidth and decisions
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vddd = {vdd}

* supplies, the preamp's loads on their own
vdda vdda 0 {vdd}
vpre vpre 0 {vdd}
vddd vddd 0 {vddd}
vpd pd 0 0

* differential input, stepped at each falling clock edge
* Each small input follows a large residue of the other sign, so the preamp
* must recover and every measured decision toggles the outputs.
.param large=0.2 one=0.5m tenth=0.175m
vinp inpdrive 0 pwl(0 {vcm} 100n {vcm} 101n {vcm-large} 262.5n {vcm-large} 263.5n {vcm+one} 387.5n {vcm+one} 388.5n {vcm+large}
+ 512.5n {vcm+large} 513.5n {vcm-one} 637.5n {vcm-one} 638.5n {vcm-large} 762.5n {vcm-large} 763.5n {vcm+tenth}
+ 887.5n {vcm+tenth} 888.5n {vcm+large} 1012.5n {vcm+large} 1013.5n {vcm-tenth}) ac 0.5
vinn inndrive 0 pwl(0 {vcm} 100n {vcm} 101n {vcm+large} 262.5n {vcm+large} 263.5n {vcm-one} 387.5n {vcm-one} 388.5n {vcm-large}
+ 512.5n {vcm-large} 513.5n {vcm+one} 637.5n {vcm+one} 638.5n {vcm+large} 762.5n {vcm+large} 763.5n {vcm-tenth}
+ 887.5n {vcm-tenth} 888.5n {vcm-large} 1012.5n {vcm-large} 1013.5n {vcm+tenth}) ac 0.5 180
rinp inpdrive inp 100
rinn inndrive inn 100

* latch enable through a kit buffer
vclk clkdrive 0 pulse(0 {vddd} 199.5n 1n 1n 61.5n 125n)
rclk clkdrive clkin 50
xclkbuf clkin 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* comparator
xbias ibias pd vdda 0 bias
xpre inp inn prep pren ibias vpre 0 preamp
xlatch prep pren clk outp outn vdda 0 strongarm
xloadp outp 0 vddd vdda vddd bufp sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1
xloadn outn 0 vddd vdda vddd bufn sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1

.save v(prep) v(pren) v(clk) v(outp) v(outn) i(vpre)

* tight step control
* With the default truncation error limit the steps grow through the latch's
* metastable phase and small decisions come out wrong; gear integration damps
* the regeneration in the same way.
.options trtol=1
.csparam half={vddd/2}

.control
ac dec 100 1k 10g
let gain = mag(v(prep) - v(pren))
let dc = gain[0]
let f3 = vecmin(frequency + 1e20 * (gain ge dc / sqrt(2)))
let preamp_bw_mhz = f3 / 1e6
echo "preamp_gain = $&dc"
echo "preamp_bw_mhz = $&preamp_bw_mhz"

tran 0.1n 1140n
let idle = (time gt 50n) * (time lt 95n)
let preamp_ua = -mean(i(vpre) * idle) / mean(idle) * 1e6
echo "preamp_ua = $&preamp_ua"

* decisions
* The delay runs from the buffered clock edge to the crossing of the two
* outputs; a decision that never comes reads as a delay of about 1e9 ns.
compose expected values 0 1 1 0 0 1 1 0
let difference = v(outp) - v(outn)
let errors = 0
let decide = 0
let k = 0
while k < 8
  let edge = 199.5n + k * 125n
  let rise = vecmin(time + (time lt edge) + (v(clk) lt half))
  let sample = (time gt rise + 30n) * (time lt rise + 31n)
  let seen = mean(difference * sample) / mean(sample)
  let sign = 2 * expected[k] - 1
  if seen * sign < 0
    let errors = errors + 1
  end
  if k % 2 = 1
    let crossing = vecmin(time + (time lt rise) + (difference * sign lt 0))
    let delay = crossing - rise
    if delay > decide
      let decide = delay
    end
  end
  let k = k + 1
end
let decide_ns = decide * 1e9
echo "decide_ns = $&decide_ns"
echo "wrong_decisions = $&errors"
.endc
.end
