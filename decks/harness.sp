* ImpedanceAudit harness: $cell at corner $corner, $vdd V, $temperature C
* Generated from decks/harness.sp; every point alters the sources and the load, then runs tran.
.lib $model_library $section
.include $netlist
.temp $temperature
.option $options
vsupply vdd 0 $vdd
vground vss 0 0
$sources
$load
xcell $ports $cell
.end
