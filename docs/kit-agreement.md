# Kit agreement (specification, section 9)

nadro's tables at 1.80 V (tt_025C_1v80) against the tt tables each kit ships; error =
(nadro - kit) / kit over every entry of cell_rise, cell_fall, rise_transition and
fall_transition of every timing group of the cell (the scalar transitions of three_state_disable
groups are not measured and not judged: nadro/char/library.py).  Timing groups are matched by
what they are (pin, related_pin, timing_type, timing_sense, when), not by their place in the pin.
Section 9 has three rows:

- per cell: a cell whose own median |error| is past 25 % is left out of the written libraries
  and listed on `nadro unmet` with its error;
- per timing group: the median |error| over one group's entries; a group past 25 % is left out
  of the written libraries and listed with its error, and so is its cell, unless the group is
  three_state_disable, which is left out alone and the cell kept; the libraries' report
  (`build/vdd/report.txt`) names every group left out;
- per kit: the median over every entry of every characterised cell of that kit and corner,
  left-out cells and groups included, is a gate: past 25 %, or nothing judged, and `nadro char`
  exits 1 and CI fails.

Two rules of section 6 shape what is compared: a timing group without `when` that several
side-input states sensitise is measured in every such state and each entry is the greatest over
them, delay and transition each on its own; three_state_disable is measured with no load
capacitor on the output, one run point per input transition, its value written for every load
of the kit table's load axis.

## Figures

"After" is the CI run named in docs/results.md (`nadro char --kit hd,hdll --cells cells.txt
--vdd-steps 40mV -o build/vdd/`), printed by `nadro char` (and in `build/vdd/report.txt`) and by
the gates `tests/test_gates_build.py::test_gate_kit_agreement` (per cell),
`::test_gate_kit_agreement_per_group` and `::test_gate_kit_agreement_per_kit`.  "Before" is the
raw results of the CI run of commit 503cb53 (`build/vdd/raw/*_1v80.json` of
`HOME=$(mktemp -d) bash .ci/run` on a clean clone, 2026-12-18), judged by the same per-group
code (`nadro.char.agreement.decide` on `compare_raw` of each file).

Median |error| per cell, then per table kind the median |error| and, in brackets, the median
signed error (after):

| kit | cell | median abs error (before) | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| hd | a21oi_2 | 8.43 % (11.40 %) | 10.5 % (-10.5 %) | 6.6 % (-3.4 %) | 9.5 % (-9.5 %) | 6.8 % (-4.6 %) |
| hd | mux2i_1 | 8.46 % (9.97 %) | 6.5 % (-6.5 %) | 12.5 % (-12.5 %) | 5.2 % (+1.0 %) | 10.2 % (-9.6 %) |
| hd | xor2_1 | 10.56 % (10.56 %) | 9.5 % (-9.2 %) | 12.4 % (-12.4 %) | 10.1 % (-6.2 %) | 11.0 % (-11.0 %) |
| hd | o22ai_1 | 7.31 % (11.68 %) | 5.9 % (-2.8 %) | 10.5 % (-10.5 %) | 6.5 % (+3.8 %) | 8.2 % (-8.2 %) |
| hd | nand3_4 | 16.46 % (16.46 %) | 12.0 % (-12.0 %) | 19.8 % (-19.8 %) | 15.5 % (-15.5 %) | 18.1 % (-18.1 %) |
| hd | buf_8 | 16.68 % (16.68 %) | 16.8 % (-16.8 %) | 12.5 % (-12.5 %) | 15.7 % (-15.7 %) | 17.5 % (-17.5 %) |
| hd | einvp_1 | 14.22 % (14.79 %) | 18.7 % (+13.0 %) | 6.9 % (+4.5 %) | 19.1 % (+19.1 %) | 10.7 % (+10.7 %) |
| hdll | a21oi_2 | 9.28 % (9.28 %) | 10.6 % (-10.6 %) | 6.2 % (-4.2 %) | 14.0 % (-14.0 %) | 7.7 % (-6.5 %) |
| hdll | mux2i_1 | 9.91 % (9.91 %) | 5.9 % (-4.0 %) | 12.4 % (-12.4 %) | 7.0 % (-7.0 %) | 14.2 % (-14.2 %) |
| hdll | xor2_1 | 12.91 % (12.91 %) | 12.5 % (-12.5 %) | 12.4 % (-12.4 %) | 12.9 % (-12.9 %) | 15.3 % (-15.3 %) |
| hdll | o22ai_1 | 9.81 % (9.81 %) | 7.1 % (-6.0 %) | 11.8 % (-11.8 %) | 10.0 % (-10.0 %) | 10.6 % (-10.6 %) |
| hdll | nand3_4 | 19.36 % (19.36 %) | 13.3 % (-13.3 %) | 23.7 % (-23.7 %) | 20.1 % (-20.1 %) | 24.1 % (-24.1 %) |
| hdll | buf_8 | 19.60 % (19.60 %) | 16.9 % (-16.9 %) | 14.8 % (-14.8 %) | 24.8 % (-24.8 %) | 23.8 % (-23.8 %) |
| hdll | einvp_1 | 13.05 % (15.75 %) | 17.1 % (+13.5 %) | 5.3 % (+3.5 %) | 20.2 % (+20.2 %) | 11.6 % (+11.6 %) |

Per kit: hd 10.82 % (before 13.17 %) over 4214 entries of 7 cells, hdll 11.65 % (before
11.83 %) over 6566 entries of 7 cells, left-out groups included (limit 25 %).  No cell is left
out.

Per timing group, the 58 groups of the 14 cells; those whose median moved (before -> after):

| kit | cell | timing group | before | after |
|---|---|---|---|---|
| hdll | einvp_1 | TE->Z three_state_disable_rise negative_unate when (A) | 522.02 % | 75.46 %: left out alone, the cell kept |
| hd | einvp_1 | TE->Z three_state_disable negative_unate | 250.69 % | 17.66 % |
| hdll | einvp_1 | TE->Z three_state_disable_fall negative_unate when (!A) | 53.78 % | 2.60 % |
| hd | a21oi_2 | B1->Y combinational negative_unate | 26.85 % | 6.04 % |
| hd | o22ai_1 | B1->Y combinational negative_unate | 13.20 % | 7.62 % |
| hd | o22ai_1 | A1->Y combinational negative_unate | 12.02 % | 8.11 % |
| hd | o22ai_1 | A2->Y combinational negative_unate | 10.90 % | 7.35 % |
| hd | o22ai_1 | B2->Y combinational negative_unate | 10.54 % | 5.52 % |
| hd | mux2i_1 | A1->Y combinational negative_unate | 10.47 % | 8.32 % |
| hd | mux2i_1 | A0->Y combinational negative_unate | 7.51 % | 6.40 % |

Every other group's median is unchanged to 0.005 %.  The worst groups after, past the one left
out: hdll buf_8 A->X 19.60 %, hdll nand3_4 B->Y when (A&C) 19.59 %, C->Y 19.43 %, A->Y 19.07 %,
hd einvp_1 TE->Z three_state_disable 17.66 % (the whole list, worst first, with histograms per
arc class and kit, is printed by `nadro char` and in `build/reports/gate_kit_agreement_*.txt`).

Groups left out: hdll einvp_1 TE->Z three_state_disable_rise when (A) (0 -> Z, cell_rise), at
75.46 %; it stands on `nadro unmet` with that error, the cell is written without it, and
`nadro droop` names it as a kit arc the libraries lack.

What the side-input states did: before, a group without `when` was measured in the first state
in pin order; hd a21oi_2 B1->Y took A1 A2 = 00 and missed the kit by 26.85 %, where the greatest
over 00, 01 and 10 (10 is the greatest at every entry) is 6.04 %.  hd o22ai_1 and mux2i_1 moved
the same way.  What the disable rule did: with the table's load capacitor and the 100 kOhm
resistor, nadro's disable delay grew with the load (the RC of the two) where the kits' tables
are flat along it; without the capacitor the table is flat, and 1 -> Z (cell_fall) agrees within
2.6 % (hdll) to 10.2 % (hd), while 0 -> Z (cell_rise) stays 70 to 76 % off in both kits.  hd's
disable group holds both edges, so its median over the 98 entries (17.66 %) lies between the two
and passes; hdll splits them into two groups, and the 0 -> Z one misses.

nadro is faster than the kits at nearly every entry of the combinational cells, in both kits.
The plain netlists carry no diffusion geometry (no as, ad, ps, pd), so the models see no
junction capacitance (the `hd-geometry` run below shows what geometry does to nand3_4).
einvp_1 is the exception, slower than the kits in its enable and combinational groups.  The
disable resistor's value is chosen from the cell, not fitted to the kits' tables (why this value:
docs/measurements.md, 'disable resistor'), and stands in every written library's report
(`build/vdd/report.txt`).

## The hdll sa, sb, sd rule (specification, section 3) and what was tried

The specification, section 3, states the rule that nadro follows: the hdll CDL gives every device
the same sa, sb and sd (netlister placeholders, not layout), and they are dropped, so that both
kits run without stress-effect geometry, as hd's netlist does.  The runs behind that decision,
as commands anyone can repeat from the repository (the venv made by `bash .ci/setup`); the
figures are those of the runs made on 2026-12-17 during the work of issue 5 (the netlist
conversion they change is that of commit 46661c6, unchanged since), each printing the numbers
given here:

1. Every hdll CDL device carries the one set sa = 0.265, sb = 0.265, sd = 0.28 (3914 devices, one
   distinct set):

       .venv/bin/python -c 'import re,collections,os; t=open(os.environ["PDK_ROOT"]+"/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl").read().replace("\n+"," "); m=[l for l in t.splitlines() if l.startswith(("M","m"))]; print(len(m), collections.Counter(tuple(re.findall(r"\b(s[abd])=(\S+)",l)) for l in m))'

2. What the placeholder does to one device of hdll nand3_4 (|Vgs| = |Vds| = 1.8 V, tt, 25 C, the
   kit's full model library): nfet_01v8 0.65/0.15 drain current -29.4 %, pfet_01v8_hvt 1.0/0.18
   +87.5 %, against the same device without sa, sb, sd:

       mkdir -p /tmp/se && sed "s|\$PDK_ROOT|$PDK_ROOT|" docs/runs/stress_effect.sp > /tmp/se/se.sp
       cp $PDK_ROOT/sky130A/libs.tech/combined/spinit /tmp/se/.spiceinit && (cd /tmp/se && ngspice -b se.sp)

3. The kit agreement of nand3_4 at 1.80 V with each netlist variant (`nadro char` of the one
   cell at 1.80 V; the variant is made in the script's own process, the product has no switch
   for it):

       .venv/bin/python docs/runs/netlist_variants.py VARIANT --jobs 3

| VARIANT | what it changes | kit | median abs error | per table kind |
|---|---|---|---|---|
| `plain` | nothing: the netlists as nadro converts them | hd | 16.46 % | cell_rise 12.0 %, cell_fall 19.8 %, rise_transition 15.5 %, fall_transition 18.1 % |
| `plain` | | hdll | 19.36 % | 13.3 %, 23.7 %, 20.1 %, 24.1 % |
| `hdll-sasbsd-metres` | hdll sa, sb, sd kept, converted to metres (2.65e-7, 2.65e-7, 2.8e-7) | hdll | 32.54 % (past 25 %) | 53.7 %, 24.7 %, 44.3 %, 19.0 % |
| `hdll-sasbsd-unscaled` | hdll sa, sb, sd kept as written (0.265 read as 0.265 m) | hdll | 23.31 % | 25.5 %, 14.0 %, 25.3 %, 19.7 % |
| `hd-geometry` | hd: as = ad = w x 0.29 um, ps = pd = 2 (w + 0.29 um) on every device | hd | 5.78 % | 2.6 %, 8.4 %, 3.3 %, 9.4 % |

Kept in metres (their physical unit; ngspice's `scale` does not reach them), the placeholder
turns the BSIM4 stress effect on for every device and the hdll median goes past the limit.  Read
as metres unscaled, the values are so large that the stress terms vanish again, which is no
description of the layout either.  Diffusion geometry estimated from the widths (`hd-geometry`)
is not adopted: the plain netlist is the specification's reference variant, and layout effects
belong to the layout-extracted variant of section 13, which is not built yet (it stands on
`nadro unmet`).
