# Pump current and load on the control node

The steered current is 48 source fingers against a 5.0 uA reference from bias, so Ip is 224 uA wherever the source is saturated. The sink follows the source through the matching loop. Figures from `bench/cpump.py` (schematic, DC sweep with up or dn held high, reference current forced to 5 uA, so the bias block's own corner spread is not included).

| vc (V) | up, tt (uA) | dn, tt (uA) | up, ss_hot (uA) | dn, ss_hot (uA) | up, ff_cold (uA) | dn, ff_cold (uA) |
|---|---|---|---|---|---|---|
| 0 | 234 | −7 | 237 | −9 | 234 | −7 |
| 0.1 | 229 | 167 | 232 | 132 | 229 | 190 |
| 0.2 | 227 | 220 | 229 | 207 | 227 | 222 |
| 0.3 | 226 | 223 | 228 | 222 | 226 | 223 |
| 0.4 | 226 | 223 | 227 | 224 | 226 | 223 |
| 0.9 | 224 | 223 | 224 | 223 | 224 | 223 |
| 1.2 | 219 | 219 | 215 | 215 | 220 | 220 |
| 1.3 | 216 | 216 | 202 | 201 | 218 | 218 |
| 1.4 | 210 | 210 | 173 | 172 | 214 | 215 |
| 1.5 | 191 | 191 | 129 | 129 | 210 | 211 |

Above 1.2 V the source leaves saturation, most at ss_hot (1.71 V), where Ip at 1.4 V is 23% below its value at 0.9 V. Below 0.2 V the sink runs out of drain voltage, and at 0 V the floors' current into vc (7 to 9 uA) outweighs it, hence the negative entries. With both inputs low and vc inside 0.4 to 1.4 V, at most 22, 41 and 17 nA flow into vc at tt, ss_hot and ff_cold. Below 0.3 V the floors of the matching loop and the dummy buffer push current into vc (see the note on the climb from the preset).

The pump's share of the control node, with both inputs low, from a 10 MHz AC run of the idle pump:

| vc (V) | tt (fF) | ss_hot (fF) | ff_cold (fF) |
|---|---|---|---|
| 0.5 | 79 | 85 | 71 |
| 0.9 | 67 | 62 | 73 |
| 1.3 | 67 | 109 | 61 |

The rise at 1.3 V at ss_hot coincides with the source leaving saturation. The run does not split the total among the devices.
