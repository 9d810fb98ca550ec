# Kit agreement (specification, section 9)

nadro's tables at 1.80 V (tt_025C_1v80) against the tt tables each kit ships; error =
(nadro - kit) / kit over every entry of cell_rise, cell_fall, rise_transition and
fall_transition of every timing group of the cell (the scalar transitions of three_state_disable
groups are not measured and not judged: nadro/char/library.py).  Section 9 has two rows: per
cell (a cell whose own median |error| is past 25 % is left out of the written libraries and
listed on `nadro unmet` with its error) and per kit (the median over every entry of every
characterised cell of that kit and corner, left-out cells included, is a gate: past 25 %, or
nothing judged, and `nadro char` exits 1 and CI fails).

## Figures

From the CI run named in docs/results.md (`nadro char --kit hd,hdll --cells cells.txt
--vdd-steps 40mV -o build/vdd/`), printed by `nadro char` (and in `build/vdd/report.txt`) and by
the gates `tests/test_gates_build.py::test_gate_kit_agreement` (per cell) and
`tests/test_gates_build.py::test_gate_kit_agreement_per_kit` (per kit).  Median |error| per cell,
then per table kind the median |error| and, in brackets, the median signed error:

| kit | cell | median abs error | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|
| hd | a21oi_2 | 11.40 % | 19.1 % (-19.1 %) | 6.8 % (-3.7 %) | 17.6 % (-17.6 %) | 9.4 % (-6.8 %) |
| hd | mux2i_1 | 9.97 % | 11.1 % (-11.1 %) | 12.5 % (-12.5 %) | 5.2 % (+1.0 %) | 11.1 % (-11.1 %) |
| hd | xor2_1 | 10.56 % | 9.5 % (-9.2 %) | 12.4 % (-12.4 %) | 10.1 % (-6.2 %) | 11.0 % (-11.0 %) |
| hd | o22ai_1 | 11.68 % | 7.2 % (-5.3 %) | 20.8 % (-20.8 %) | 10.2 % (-8.2 %) | 11.8 % (-11.8 %) |
| hd | nand3_4 | 16.46 % | 12.0 % (-12.0 %) | 19.8 % (-19.8 %) | 15.5 % (-15.5 %) | 18.1 % (-18.1 %) |
| hd | buf_8 | 16.68 % | 16.8 % (-16.8 %) | 12.5 % (-12.5 %) | 15.7 % (-15.7 %) | 17.5 % (-17.5 %) |
| hd | einvp_1 | 14.79 % | 20.5 % (+16.6 %) | 9.3 % (+9.0 %) | 19.1 % (+19.1 %) | 10.7 % (+10.7 %) |
| hdll | a21oi_2 | 9.28 % | 10.6 % (-10.6 %) | 6.2 % (-4.2 %) | 14.0 % (-14.0 %) | 7.7 % (-6.5 %) |
| hdll | mux2i_1 | 9.91 % | 5.9 % (-4.0 %) | 12.4 % (-12.4 %) | 7.0 % (-7.0 %) | 14.2 % (-14.2 %) |
| hdll | xor2_1 | 12.91 % | 12.5 % (-12.5 %) | 12.4 % (-12.4 %) | 12.9 % (-12.9 %) | 15.3 % (-15.3 %) |
| hdll | o22ai_1 | 9.81 % | 7.1 % (-6.0 %) | 11.8 % (-11.8 %) | 10.0 % (-10.0 %) | 10.6 % (-10.6 %) |
| hdll | nand3_4 | 19.36 % | 13.3 % (-13.3 %) | 23.7 % (-23.7 %) | 20.1 % (-20.1 %) | 24.1 % (-24.1 %) |
| hdll | buf_8 | 19.60 % | 16.9 % (-16.9 %) | 14.8 % (-14.8 %) | 24.8 % (-24.8 %) | 23.8 % (-23.8 %) |
| hdll | einvp_1 | 15.75 % | 20.7 % (+17.2 %) | 9.5 % (+9.5 %) | 20.2 % (+20.2 %) | 11.6 % (+11.6 %) |

Per kit: hd 13.17 % over 4214 entries of 7 cells, hdll 11.83 % over 6566 entries of 7 cells; no
cell left out (limit 25 %).  `nadro char` prints the error histograms per kit and per arc class
and kit (combinational, three-state).

nadro is faster than the kits at nearly every entry of the combinational cells, in both kits.
The plain netlists carry no diffusion geometry (no as, ad, ps, pd), so the models see no
junction capacitance (the `hd-geometry` run below shows what geometry does to nand3_4).
einvp_1 is the exception, slower than the kits: its three-state groups are measured as section 6
says (enable from high impedance held at the opposite rail; disable through a 100 kOhm resistor
to the opposite rail, ending at a 10 % move from the driven level, with the table's load
capacitance on the output), and the disable delay grows with the load through the resistor and
the load capacitance, where the kits' disable tables hardly change along the load axis.  The
method is not tuned to the kit: the resistor's value is chosen from the cell (nadro/char/tables.py
says why) and stands in every written library's report (`build/vdd/report.txt`).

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
