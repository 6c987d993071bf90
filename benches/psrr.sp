Supply rejection at 1 kHz
.include $ROOT/benches/include/macro.inc
Vdd vdd 0 dc {vdd} ac 1
Vddd vddd 0 {vddd}

.include $ROOT/benches/include/opcheck.inc

.control
ac dec 20 10 1meg
let rejection = -db(v(vref))
meas ac psrr_db find rejection at=1k > /dev/null
echo "psrr_db = $&psrr_db"

* Write the rejection curve for the datasheet
wrdata psrr.txt rejection
.endc
.end
