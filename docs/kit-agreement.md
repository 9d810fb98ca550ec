# Kit agreement of nand3_4 (specification, section 9)

nadro's tables at 1.80 V (tt_025C_1v80) against the tt tables each kit ships; error =
(nadro - kit) / kit over every entry of cell_rise, cell_fall, rise_transition and
fall_transition of the three arcs (588 entries per kit); limit: median |error| at most 25 %.

## Figures

From the CI run on a clean clone (`HOME=$(mktemp -d) bash .ci/run`, 2026-12-17, see
docs/results.md for the commit), printed by `nadro char` and by the gate
`tests/test_gates_build.py::test_gate_kit_agreement`:

| kit | median abs error | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| hd | 16.46 % | 12.0 % (signed -12.0 %) | 19.8 % (-19.8 %) | 15.5 % (-15.5 %) | 18.1 % (-18.1 %) |
| hdll | 19.36 % | 13.3 % (-13.3 %) | 23.7 % (-23.7 %) | 20.1 % (-20.1 %) | 24.1 % (-24.1 %) |

nadro is faster than the kits at nearly every entry, in both kits.  The plain netlists carry no
diffusion geometry (no as, ad, ps, pd), so the models see no junction capacitance.

## What was tried and not adopted

These runs were made while the characterisation was written (2026-12-17), each a
`nadro char --kit hd,hdll --cells cells.txt -o build/vdd/` with the change named, and none of
these changes is in the code:

| change | kit | median abs error |
|---|---|---|
| hdll CDL sa, sb, sd kept, in metres (2.65e-7, 2.65e-7, 2.8e-7) | hdll | 32.54 % (cell_rise 53.7 %, rise_transition 44.3 %) |
| hdll CDL sa, sb, sd passed on unscaled (0.265 m) | hdll | 23.31 % |
| hd: as = ad = w x 0.29 um, ps = pd = 2 (w + 0.29 um) added to every device | hd | 5.78 % |

The hdll CDL gives all its 3914 devices one set of length-of-diffusion values (sa = sb = 0.265,
sd = 0.28 um), which does not describe each device's layout; the hd netlist gives none.  nadro
drops them, so that both kits' plain netlists run with the model's own default (sa = sb = sd = 0,
the BSIM4 stress effect off); `nadro/spice/netlist.py` says so.  Kept in metres, the placeholder
turns the stress effect on for every device (nfet_01v8 0.65/0.15 drive -29 %, pfet_01v8_hvt
1.0/0.18 +87 %, from a DC run of each device) and the hdll median becomes 32.54 %.

Diffusion geometry estimated from the widths is not adopted either: the plain netlist is the
specification's reference variant, and layout effects belong to the layout-extracted variant of
section 13, which is not built yet (it stands on `nadro unmet`).
