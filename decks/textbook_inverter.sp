* ImpedanceAudit: the inverter of Figure 2.1.3 of the reference text, Level 3, $vdd V, $edge output
* Generated from decks/textbook_inverter.sp by impedance-audit textbook; one tran a load.
$models
vdd vdd 0 $vdd
vin in 0 pwl(0 $start $ramp_start $start $ramp_end $end)
$devices
cload out 0 1f
.control
$sweep
quit
.endc
.end
