# Effective capacitance against ngspice at tt

Hand case of the kits report from characterisation run 4566c310bdc0d62f.

## Figures

| figure | value |
|---|---|
| worst_delay_ratio | 1.27 |
| named_worst_delay_ratio | 0.259 |

## Points
