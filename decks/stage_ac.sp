* ImpedanceAudit small-signal capacitance of $subckt at corner $corner, $vdd V, $temperature C
* Generated from decks/stage_ac.sp; at each output bias, one AC point with the output excited
* and one with the stage input excited, the stage input held at its final level.
.lib $model_library $section
.include $netlist
.temp $temperature
.option $options
vsupply vdd 0 $vdd
vground vss 0 0
vgate $node 0 dc $gate ac 0
$held
vout $output 0 dc 0 ac 1
xstage $ports $subckt
.control
foreach bias $biases
  alter vout dc = $$bias
  alter vout ac = 1
  alter vgate ac = 0
  ac lin 1 $frequency $frequency
  let c_node = -imag(i(vout)) / (2 * pi * $frequency)
  echo capacitance node $$bias $$&c_node
  destroy all
  alter vout ac = 0
  alter vgate ac = 1
  ac lin 1 $frequency $frequency
  let c_gate = imag(i(vout)) / (2 * pi * $frequency)
  echo capacitance gate $$bias $$&c_gate
  destroy all
end
quit
.endc
.end
