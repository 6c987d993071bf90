Power-down pulse during the gain search
.include $ROOT/spice/heron_trim.spice

.param vthr=1.20125
.csparam vddd_half={vddd/2}

* Macro under trim
x1 vdd 0 vddd trim4 trim3 trim2 trim1 trim0 tctrim4 tctrim3 tctrim2 tctrim1 tctrim0 pd vref heron_trim
Cload vref 0 100p

* Supplies
Vdd vdd 0 pwl(0 0 10u {vdd})
Vddd vddd 0 {vddd}

* Power down for 10 us while bit 3 is on trial, and wake about 7 us before its compare
Vpd apd 0 pwl(0 0 75u 0 75.01u {vddd} 85u {vddd} 85.01u 0)
Rpd apd pd 1k

* Reset and start with 10 ns edges
.include $ROOT/benches/include/clock.inc
Vrst rst 0 pwl(0 0 5u 0 5.01u {vddd})
Vstart start 0 pwl(0 0 50u 0 50.01u {vddd})
Ain [rst start] [rst_d start_d] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n

* Tester compare bit
Acmp [vref] [cmp_d] tester
.model tester adc_bridge in_low={vthr} in_high={vthr} rise_delay=0.1n fall_delay=0.1n

* Gain search alone, with the TC half of the fuse readback at code 16 and the gain half at zero
Alow low_d pulldown
.model pulldown d_pulldown load=1p
Ahigh high_d pullup
.model pullup d_pullup load=1p

* Controller in Icarus
Actl [clk_d rst_d start_d low_d cmp_d high_d low_d low_d low_d low_d low_d low_d low_d low_d low_d]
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

.options method=gear reltol=1e-4 chgtol=1e-16 trtol=1
.save v(vref) v(done) v(pd) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* Steps of up to 20 ns, as the power-down bench needs for the wake
.tran 10n 180u 0 20n

.control
run

* Read the code and VREF once the search has settled
let tdone = 1
meas tran tdone when v(done)=$&vddd_half rise=1 > /dev/null
if tdone < 160u
  meas tran vref_avg avg v(vref) from=172u to=180u > /dev/null
  meas tran b4 find v(trim4) at=180u > /dev/null
  meas tran b3 find v(trim3) at=180u > /dev/null
  meas tran b2 find v(trim2) at=180u > /dev/null
  meas tran b1 find v(trim1) at=180u > /dev/null
  meas tran b0 find v(trim0) at=180u > /dev/null
  let final = 16*(b4 gt vddd_half) + 8*(b3 gt vddd_half) + 4*(b2 gt vddd_half) + 2*(b1 gt vddd_half) + (b0 gt vddd_half)
  echo "vref_trimmed = $&vref_avg"
  echo "code = $&final"
else
  echo "pd_search: the search did not finish"
  quit 1
end

* Write VREF, PD and the code on a 0.2 us grid
let code_now = 16*(v(trim4) gt vddd_half) + 8*(v(trim3) gt vddd_half) + 4*(v(trim2) gt vddd_half) + 2*(v(trim1) gt vddd_half) + (v(trim0) gt vddd_half)
set tranplot = $curplot
setplot new
compose time_grid start=0 stop=180u step=0.2u
setscale time_grid
let vref_grid = interpolate({$tranplot}.v(vref))
let pd_grid = interpolate({$tranplot}.v(pd))
let code_grid = interpolate({$tranplot}.code_now)
set wr_singlescale
wrdata pd_search.txt vref_grid pd_grid code_grid
.endc
.end
