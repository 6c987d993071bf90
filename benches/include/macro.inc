* Macro with its load and trim drivers
.include $ROOT/spice/heron_trim.spice
.include $ROOT/benches/include/trim_pins.inc
x1 vdd 0 vddd trim4 trim3 trim2 trim1 trim0 tctrim4 tctrim3 tctrim2 tctrim1 tctrim0 pd vref heron_trim
Cload vref 0 100p
