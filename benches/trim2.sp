two-trim bench
.include $ROOT/spice/heron_trim.spice

* Tester thresholds of the TC search and of the gain search
* V_TC is G16 VB* plus half a TC step, from transistor runs at tt, ss and ff
.param vtc=1.2041
.param vthr=1.20125
.csparam vddd_half={vddd/2}

* Macro under trim, PD tied low
x1 vdd 0 vddd trim4 trim3 trim2 trim1 trim0 tctrim4 tctrim3 tctrim2 tctrim1 tctrim0 0 vref heron_trim
Cload vref 0 100p

* Supplies
Vdd vdd 0 pwl(0 0 10u {vdd})
Vddd vddd 0 {vddd}

* Reset, phase and start with 10 ns edges
* The TC search starts at 50 us. Phase and start fall at 160 us, after it has finished, and
* start rises again at 170 us for the gain search.
.include $ROOT/benches/include/clock.inc
Vrst rst 0 pwl(0 0 5u 0 5.01u {vddd})
Vphase phase 0 pwl(0 {vddd} 160u {vddd} 160.01u 0)
Vstart start 0 pwl(0 0 50u 0 50.01u {vddd} 160u {vddd} 160.01u 0 170u 0 170.01u {vddd})
Ain [rst start phase] [rst_d start_d phase_d] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n

* Tester compare bit, against V_TC and then against the gain threshold
Vthreshold threshold 0 pwl(0 {vtc} 160u {vtc} 160.01u {vthr})
Bdiff diff 0 V = v(vref) - v(threshold)
Acmp [diff] [cmp_d] tester
.model tester adc_bridge in_low=0 in_high=0 rise_delay=0.1n fall_delay=0.1n

* Fuse readback of an unprogrammed part
Alow low_d pulldown
.model pulldown d_pulldown load=1p

* Controller in Icarus
Actl [clk_d rst_d start_d phase_d cmp_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d]
+ [code4_d code3_d code2_d code1_d code0_d tccode4_d tccode3_d tccode2_d tccode1_d tccode0_d
+ fuse9_d fuse8_d fuse7_d fuse6_d fuse5_d fuse4_d fuse3_d fuse2_d fuse1_d fuse0_d done_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl.vvp"] delay=0.1n

* Drive both sets of trim pins at VDDD through 1 kOhm
Aout [code4_d code3_d code2_d code1_d code0_d tccode4_d tccode3_d tccode2_d tccode1_d tccode0_d done_d]
+ [drv4 drv3 drv2 drv1 drv0 tcdrv4 tcdrv3 tcdrv2 tcdrv1 tcdrv0 done] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=10n t_fall=10n
R4 drv4 trim4 1k
R3 drv3 trim3 1k
R2 drv2 trim2 1k
R1 drv1 trim1 1k
R0 drv0 trim0 1k
Rtc4 tcdrv4 tctrim4 1k
Rtc3 tcdrv3 tctrim3 1k
Rtc2 tcdrv2 tctrim2 1k
Rtc1 tcdrv1 tctrim1 1k
Rtc0 tcdrv0 tctrim0 1k

.options method=gear reltol=1e-4
.save v(vref) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(tctrim4) v(tctrim3) v(tctrim2) v(tctrim1) v(tctrim0)
* Steps of up to 250 ns: the controller samples the tester's bit once a microsecond, and
* 50 ns steps gave the same codes and VREF at 2.5 times the run time (trim at tt)
.tran 10n 300u 0 250n

.control
run

* Read both codes and VREF once the gain search has settled
let tc_done = 1
let gain_done = 1
meas tran tc_done when v(done)=$&vddd_half rise=1 > /dev/null
meas tran gain_done when v(done)=$&vddd_half rise=2 > /dev/null
if tc_done < 160u & gain_done > 170u & gain_done < 280u
  meas tran vref_avg avg v(vref) from=292u to=300u > /dev/null
  meas tran b4 find v(trim4) at=300u > /dev/null
  meas tran b3 find v(trim3) at=300u > /dev/null
  meas tran b2 find v(trim2) at=300u > /dev/null
  meas tran b1 find v(trim1) at=300u > /dev/null
  meas tran b0 find v(trim0) at=300u > /dev/null
  meas tran c4 find v(tctrim4) at=300u > /dev/null
  meas tran c3 find v(tctrim3) at=300u > /dev/null
  meas tran c2 find v(tctrim2) at=300u > /dev/null
  meas tran c1 find v(tctrim1) at=300u > /dev/null
  meas tran c0 find v(tctrim0) at=300u > /dev/null
  let final = 16*(b4 gt vddd_half) + 8*(b3 gt vddd_half) + 4*(b2 gt vddd_half) + 2*(b1 gt vddd_half) + (b0 gt vddd_half)
  let tc_final = 16*(c4 gt vddd_half) + 8*(c3 gt vddd_half) + 4*(c2 gt vddd_half) + 2*(c1 gt vddd_half) + (c0 gt vddd_half)
  echo "vref_trimmed = $&vref_avg"
  echo "code = $&final"
  echo "tc_code = $&tc_final"
else
  echo "trim2: a search did not finish in its window"
end
.endc
.end
