* ImpedanceAudit: the inverter of Figure 2.1.3 of the reference text at an operating point, $vdd V
* Generated from decks/textbook_op.sp by impedance-audit textbook; the input at $input V.
$models
vdd vdd 0 $vdd
vin in 0 $input
$devices
.control
op
print $quantities
quit
.endc
.end
