Brokaw loop gain through the error amplifier
.include $ROOT/spice/heron_trim.spice
.include $ROOT/benches/include/trim_pins.inc
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* Macro opened between the error-amplifier output and VCORE
xref vdd 0 vddd trim4 trim3 trim2 trim1 trim0 tctrim4 tctrim3 tctrim2 tctrim1 tctrim0 pd eaout probe ibbuf pdh pdhb heron_ref
Vprobe probe eaout dc 0 ac 0
Iprobe 0 probe dc 0 ac 0
xbuf vdd 0 probe vref ibbuf vref pdh pdhb buffer
Cload vref 0 100p

.control
set dut = xref
.endc
.include $ROOT/benches/include/opcheck.inc
.include $ROOT/benches/include/tian.inc
.end
