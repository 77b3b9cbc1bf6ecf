# Effective capacitance against ngspice at tt

Hand case of the kits report from characterisation run 40e352a635067fff.

## Figures

| figure | value |
|---|---|
| worst_delay_ratio | 0.530 |
| named_worst_delay_ratio | 0.259 |

## Points
