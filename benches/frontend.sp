majra front end: bootstrap and cal switches, dac array and drivers, both sides
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/bootstrap_switch.spice
.include ../cells/cal_switch.spice
.include ../cells/cdac_array.spice
.include ../cells/cdac_driver.spice


* supplies
vvdda vdda 0 {vdd}
.param vddd = {vdd}
vvddd vddd 0 {vddd}
vvref vref_source 0 {vref}
rref vref_source vref_wire 1
lref vref_wire vref 2n
vvcm vcm_source 0 {vcm}
rcmp vcm_source vcmp 100
rcmn vcm_source vcmn 100

* inputs
* tracks 1 to 3 step each side from its last sample to 0, 1.8 and 0.9 V (p) and 1.8, 0 and 0.2 V (n).
* between tracks 1 and 2 each input swings to the other rail while its top plate sits outside the supplies.
* track 5 returns both sides to VCM at the mid code. Tracks 6 and 7 take each side 0.99 V from VCM, a tenth
* beyond full scale, in both polarities, and each input swings to the other extreme while the first trial
* is held.
vsp srcp 0 pwl(0 0.9 420n 0.9 425n 0 1000n 0 1005n 1.8 2400n 1.8 2405n 0 2550n 0 2555n 1.8 3000n 1.8 3005n 0.9
+ 5500n 0.9 5505n -0.09 6100n -0.09 6105n 1.89 7100n 1.89 7105n -0.09)
vsn srcn 0 pwl(0 0.9 420n 0.9 425n 1.8 1000n 1.8 1005n 0 2400n 0 2405n 1.8 2550n 1.8 2555n 0 3000n 0 3005n 0.2
+ 5000n 0.2 5005n 0.9 5500n 0.9 5505n 1.89 6100n 1.89 6105n -0.09 7100n -0.09 7105n 1.89)
rsp srcp vinp 100
rsn srcn vinn 100

* logic edges into kit cells
* sample is high for a settling track, three 375 ns tracks, one for the charge measurement, one back to VCM
* and two over range
vsample sample_source 0 pwl(0 {vddd} 400n {vddd} 401n 0 525n 0 526n {vddd} 900n {vddd} 901n 0
+ 2600n 0 2601n {vddd} 2975n {vddd} 2976n 0 3100n 0 3101n {vddd} 3475n {vddd} 3476n 0 4600n 0 4601n {vddd} 4975n {vddd} 4976n 0
+ 5100n 0 5101n {vddd} 5475n {vddd} 5476n 0 5600n 0 5601n {vddd} 5975n {vddd} 5976n 0 6600n 0 6601n {vddd} 6975n {vddd} 6976n 0)
vcal cal_source 0 pwl(0 0 4300n 0 4301n {vddd} 4500n {vddd} 4501n 0)
rsample sample_source sample_in 50
rcal cal_source cal_in 50
xsample_shift sample_in 0 vdda vddd vdda sample sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4
xcal_shift cal_in 0 vdda vddd vdda cal_sample sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2

* dac code
* mid code (568 57 18 3 2), first trial at 962.5 ns, mid again at 2440 ns, msb off and on at 3537.5 and
* 3787.5 ns, all off and back at 4037.5 and 4237.5 ns, all off at 4700 ns while tracking, mid code again at
* 5150 ns while tracking, first trials at 6037.5 and 7037.5 ns and mid code at 6537.5 ns, before the next
* track as the logic does it
vmsb msb_source 0 pwl(0 {vddd} 3537n {vddd} 3538n 0 3787n 0 3788n {vddd} 4037n {vddd} 4038n 0 4237n 0 4238n {vddd}
+ 4700n {vddd} 4701n 0 5150n 0 5151n {vddd})
vmid mid_source 0 pwl(0 {vddd} 962n {vddd} 963n 0 2440n 0 2441n {vddd} 4037n {vddd} 4038n 0 4237n 0 4238n {vddd}
+ 4700n {vddd} 4701n 0 5150n 0 5151n {vddd} 6037n {vddd} 6038n 0 6537n 0 6538n {vddd} 7037n {vddd} 7038n 0)
vlow low_source 0 0
rd1 msb_source d1 50
rd5 mid_source d5 50
rd7 mid_source d7 50
rd10 mid_source d10 50
rd11 mid_source d11 50
rlow low_source low 50

* p inputs inverted and n inputs buffered, so the p bottom plates hold the code
xinvp1 d1 0 0 vddd vddd inp1 sky130_fd_sc_hd__inv_2
xinvp2 low 0 0 vddd vddd inp2 sky130_fd_sc_hd__inv_2
xinvp3 low 0 0 vddd vddd inp3 sky130_fd_sc_hd__inv_2
xinvp4 low 0 0 vddd vddd inp4 sky130_fd_sc_hd__inv_2
xinvp5 d5 0 0 vddd vddd inp5 sky130_fd_sc_hd__inv_2
xinvp6 low 0 0 vddd vddd inp6 sky130_fd_sc_hd__inv_2
xinvp7 d7 0 0 vddd vddd inp7 sky130_fd_sc_hd__inv_2
xinvp8 low 0 0 vddd vddd inp8 sky130_fd_sc_hd__inv_2
xinvp9 low 0 0 vddd vddd inp9 sky130_fd_sc_hd__inv_2
xinvp10 d10 0 0 vddd vddd inp10 sky130_fd_sc_hd__inv_2
xinvp11 d11 0 0 vddd vddd inp11 sky130_fd_sc_hd__inv_2
xinvp12 low 0 0 vddd vddd inp12 sky130_fd_sc_hd__inv_2
xbufn1 d1 0 0 vddd vddd inn1 sky130_fd_sc_hd__buf_2
xbufn2 low 0 0 vddd vddd inn2 sky130_fd_sc_hd__buf_2
xbufn3 low 0 0 vddd vddd inn3 sky130_fd_sc_hd__buf_2
xbufn4 low 0 0 vddd vddd inn4 sky130_fd_sc_hd__buf_2
xbufn5 d5 0 0 vddd vddd inn5 sky130_fd_sc_hd__buf_2
xbufn6 low 0 0 vddd vddd inn6 sky130_fd_sc_hd__buf_2
xbufn7 d7 0 0 vddd vddd inn7 sky130_fd_sc_hd__buf_2
xbufn8 low 0 0 vddd vddd inn8 sky130_fd_sc_hd__buf_2
xbufn9 low 0 0 vddd vddd inn9 sky130_fd_sc_hd__buf_2
xbufn10 d10 0 0 vddd vddd inn10 sky130_fd_sc_hd__buf_2
xbufn11 d11 0 0 vddd vddd inn11 sky130_fd_sc_hd__buf_2
xbufn12 low 0 0 vddd vddd inn12 sky130_fd_sc_hd__buf_2

* front end
xswp vinp topp sample vdda 0 bootstrap_switch
xswn vinn topn sample vdda 0 bootstrap_switch
xcalp vcmp topp cal_sample vdda 0 cal_switch
xcaln vcmn topn cal_sample vdda 0 cal_switch
xdrvp inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8 inp9 inp10 inp11 inp12
+ botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8 botp9 botp10 botp11 botp12 vref 0 cdac_driver
xdrvn inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 inn9 inn10 inn11 inn12
+ botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 botn9 botn10 botn11 botn12 vref 0 cdac_driver
xarrayp topp botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8 botp9 botp10 botp11 botp12 0 cdac_array
xarrayn topn botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 botn9 botn10 botn11 botn12 0 cdac_array

* preamplifier input gates, estimated
cgatep topp 0 15f
cgaten topn 0 15f

.save v(srcp) v(srcn) v(vinp) v(vinn) v(topp) v(topn) v(botp1) v(vcmn) v(vcm_source) i(vsp)

* terminals of the switches' 1.8 V devices, for the stress figure
.save v(vdda) v(sample) v(cal_sample) v(vcmp)
.save v(xswp.hold) v(xswp.series) v(xswp.gate) v(xswp.pulldown) v(xswp.boost_bottom) v(xswp.lift) v(xswp.guard)
+ v(xswp.starve) v(xswp.sink) v(xswp.slow) v(xswp.late) v(xswp.plate_low) v(xswp.clamp_mid) v(xswp.clamp)
.save v(xswn.hold) v(xswn.series) v(xswn.gate) v(xswn.pulldown) v(xswn.boost_bottom) v(xswn.lift) v(xswn.guard)
+ v(xswn.starve) v(xswn.sink) v(xswn.slow) v(xswn.late) v(xswn.plate_low) v(xswn.clamp_mid) v(xswn.clamp)
.save v(xcalp.hold) v(xcalp.gate) v(xcalp.pulldown) v(xcalp.boost_bottom) v(xcalp.lift) v(xcalp.source) v(xcalp.sink)
+ v(xcalp.plate_low)
.save v(xcaln.hold) v(xcaln.gate) v(xcaln.pulldown) v(xcaln.boost_bottom) v(xcaln.lift) v(xcaln.source) v(xcaln.sink)
+ v(xcaln.plate_low)

* tight step control
* The switch turns off in under a nanosecond. The default truncation error limit steps across that edge,
* and the sampling error then read between a quarter and twice its converged value.
.options trtol=1

.control
tran 1n 7500n

* device stress
* written before any let, so that the file holds the saved nodes alone. majra.stress reads it from the run
* folder and prints device_stress_v, the largest gate-source, gate-drain, drain-source, bulk-source or
* bulk-drain voltage of any 1.8 V device in the switches and drivers. Gate to bulk is printed apart as
* device_gate_bulk_v and not judged, because the kit bounds its 1.8 V devices by Vds, Vgs and Vbs, a formed
* channel keeps the bulk off the oxide, and every bootstrapped nmos carries VIN + VDDA there while tracking.
write stress.raw

* the intermediate measures go to /dev/null, so that only figures print as name = value
let lsb = 3.6/1024

* ron of the bootstrap switch 16 ns into each track, from the current in the 100 ohm source resistor
* the switch ramps its gate over about 15 ns to protect the top-plate device, so ron is read near the end
* of the ramp, while the current is still far above the solver's tolerance
let ronp = (v(vinp)-v(topp))/((v(srcp)-v(vinp))/100)
let ronn = (v(vinn)-v(topn))/((v(srcn)-v(vinn))/100)
meas tran ronp1 find ronp at=542n > /dev/null
meas tran ronn1 find ronn at=542n > /dev/null
meas tran ronp2 find ronp at=2617n > /dev/null
meas tran ronn2 find ronn at=2617n > /dev/null
meas tran ronp3 find ronp at=3117n > /dev/null
meas tran ronn3 find ronn at=3117n > /dev/null
let ron12 = (ronp1+ronn1+abs(ronp1-ronn1))/2
let ron34 = (ronp2+ronn2+abs(ronp2-ronn2))/2
let ron56 = (ronp3+ronn3+abs(ronp3-ronn3))/2
let ron1234 = (ron12+ron34+abs(ron12-ron34))/2
let ron_max = (ron1234+ron56+abs(ron1234-ron56))/2

* differential tracking error at the end of each 375 ns track
let track = (v(topp)-v(topn))-(v(srcp)-v(srcn))
meas tran track1 find track at=899n > /dev/null
meas tran track2 find track at=2974n > /dev/null
meas tran track3 find track at=3474n > /dev/null
let track12 = (abs(track1)+abs(track2)+abs(abs(track1)-abs(track2)))/2
let track_max = (track12+abs(track3)+abs(track12-abs(track3)))/2

* droop over 1.6 us with the first trial held and each input on the other rail
meas tran droop_p_start find v(topp) at=940n > /dev/null
meas tran droop_n_start find v(topn) at=940n > /dev/null
meas tran droop_p_end find v(topp) at=2540n > /dev/null
meas tran droop_n_end find v(topn) at=2540n > /dev/null
meas tran trial_p find v(topp) at=1500n > /dev/null
meas tran trial_n find v(topn) at=1500n > /dev/null
let droop = abs(droop_p_end-droop_p_start)+abs(droop_n_end-droop_n_start)

* sampling error 50 ns after sample falls, bottom plates still at the tracking code
* track 1 samples minus full scale and track 2 plus full scale
let source_diff = v(srcp)-v(srcn)
let top_diff = v(topp)-v(topn)
meas tran source_minus find source_diff at=899n > /dev/null
meas tran held_minus find top_diff at=951n > /dev/null
meas tran source_plus find source_diff at=2974n > /dev/null
meas tran held_plus find top_diff at=3026n > /dev/null
let sample_minus = held_minus-source_minus
let sample_plus = held_plus-source_plus
let sample_error = (abs(sample_minus)+abs(sample_plus)+abs(abs(sample_minus)-abs(sample_plus)))/2

* msb settling 50 ns after each edge of its bit, against the level 250 ns after
meas tran fall_early find top_diff at=3587.5n > /dev/null
meas tran fall_late find top_diff at=3786n > /dev/null
meas tran rise_early find top_diff at=3837.5n > /dev/null
meas tran rise_late find top_diff at=4036n > /dev/null
let settle_fall = abs(fall_early-fall_late)
let settle_rise = abs(rise_early-rise_late)
let settle = (settle_fall+settle_rise+abs(settle_fall-settle_rise))/2

* top-plate capacitance
* the mid-code step moves the floating top plate by the ratio of 648 units to the whole, and
* while tracking draws the charge of 648 units from the p input
meas tran top_before find v(topp) at=4036n > /dev/null
meas tran top_after find v(topp) at=4236n > /dev/null
meas tran bottom_before find v(botp1) at=4036n > /dev/null
meas tran bottom_after find v(botp1) at=4236n > /dev/null
meas tran bottom_high find v(botp1) at=4690n > /dev/null
meas tran charge integ i(vsp) from=4690n to=4970n > /dev/null
let ratio = (top_before-top_after)/(bottom_before-bottom_after)
let mid_cap = abs(charge)/bottom_high
let c_top = mid_cap/ratio
let c_parasitic = c_top-2*mid_cap

* cal switch ron as the n top plate rises from 0.2 V to VCM
* each side has its own VCM resistor here, so the current of one switch is seen alone
let roncal = (v(vcmn)-v(topn))/((v(vcm_source)-v(vcmn))/100)
meas tran ron_cal find roncal at=4340n > /dev/null
meas tran cal_error find v(topn) at=4340n > /dev/null

let track_lsb = track_max/lsb
let droop_lsb = droop/lsb
let settle_lsb = settle/lsb
let sample_error_lsb = sample_error/lsb
let sample_minus_mv = sample_minus*1e3
let sample_plus_mv = sample_plus*1e3
let c_top_ff = c_top*1e15
let c_parasitic_ff = c_parasitic*1e15
echo "ron_max_ohm = $&ron_max"
echo "track_lsb = $&track_lsb"
echo "droop_lsb = $&droop_lsb"
echo "settle_lsb = $&settle_lsb"
echo "sample_error_lsb = $&sample_error_lsb"
echo "sample_minus_mv = $&sample_minus_mv"
echo "sample_plus_mv = $&sample_plus_mv"
echo "ron_cal_ohm = $&ron_cal"
echo "c_top_ff = $&c_top_ff"
echo "c_parasitic_ff = $&c_parasitic_ff"
echo "top first trial (p, n): $&trial_p $&trial_n V"
echo "ron (p, n) at tracks 1 to 3: $&ronp1 $&ronn1 $&ronp2 $&ronn2 $&ronp3 $&ronn3 ohm"
echo "top n at the cal ron sample: $&cal_error V"
.endc
.end
