# Sizing tables

The tables are simulated from the kit models through `sim/spice.py` and are rewritten by

```
python3 sizing/gmid.py
python3 sizing/invdelay.py
```

run from the project root. Each CSV starts with a comment line that names the script and the bench
conditions, then a header row. Cite a table by its name and the row you read, for example
"gm/ID 14, nfet table at L 0.3" or "invdelay, tt, L 0.3, FO2".

## gm/ID tables

`gmid_nfet_01v8.csv`, `gmid_pfet_01v8.csv` and `gmid_nfet_01v8_lvt.csv` hold one row per gate voltage
(10 mV steps) and gate length (0.15, 0.3, 0.5 and 1.0 um) at tt, for a single-finger device of W = 1 um
with VDS = 0.9 V and source and bulk tied together. For the PMOS, `vgs_v` is the magnitude of VSG.

| column | meaning |
|---|---|
| l_um | gate length |
| vgs_v | gate-source voltage (magnitude) |
| id_ua | drain current of the 1 um device |
| id_w_ua_per_um | current density |
| gm_id_per_v | gm/ID |
| gm_gds | intrinsic gain |
| ft_ghz | gm / (2 pi Cgg) |
| cgg_ff | total gate capacitance of the 1 um device |

To size a device, we pick gm/ID for the job (about 15 to 20 for a mirror or a low-noise input, 5 to 10
for speed), read the current density at that gm/ID and length, and divide the branch current by it to
get W. The gain and fT columns at the same row tell whether the length is sufficient. The kit bins its
models by width, so a device far from 1 um can differ by 10 to 20% in current density. Widths under
0.42 um have no lvt model.

## Inverter delay table

`invdelay.csv` holds the delay of a single inverter at tt, ss_hot and ff_cold for gate lengths 0.15 and
0.3 um, NMOS widths 0.42 to 3.36 um and PMOS to NMOS ratios of 1 to 3. The load is either a fanout of
1, 2 or 4 equal inverters, or a fixed capacitor of 5 to 100 fF to ground. The input edge comes from an
equal inverter driven by a 50 ps source edge, which is close to the edge inside a chain of like stages.
Junction areas are included, but there is no wire load.

| column | meaning |
|---|---|
| corner | tt, ss_hot or ff_cold |
| l_um, wn_um, wp_um | gate length and widths |
| fanout | number of equal inverters on the output (0 for a capacitor load) |
| cload_ff | capacitor on the output (0 for a fanout load) |
| t_rise_ps | input falling through vdd/2 to output rising through vdd/2 |
| t_fall_ps | input rising through vdd/2 to output falling through vdd/2 |
| t_avg_ps | mean of the two |
| slew_rise_ps, slew_fall_ps | output 10 to 90% transition times |
| cin_ff | effective input capacitance, gate charge over a full swing divided by vdd (Miller charge included) |

A balanced inverter (equal rise and fall delay) is found by reading across the ratios at a fixed NMOS
width and load. The corner ratio for a line is the ratio of `t_avg_ps` at ss_hot or ff_cold to tt for
the same row. A fanout row's delay includes the gates of the load inverters, so FO1 is the delay of one
stage in a chain of equal stages.

## Switch charge

`python3 sizing/switch_charge.py --corner tt` prints, for candidate steering switches carrying the pump's
224 uA, the on Vgs, the Vgs at which the switch passes 1e-3 and 1e-4 of that current, the gate charge
of one turn-on between the on level and the 1e-4 off level and between the on level and its rail, and
the slope of the switch's source against its drain over 0.5 to 1.3 V. It writes no table; the pump's
sizing note quotes its output.
