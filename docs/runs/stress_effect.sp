* Drain current of one hdll nand3_4 nfet and one pfet with and without the hdll CDL's
* placeholder sa, sb, sd (docs/kit-agreement.md).  |Vgs| = |Vds| = 1.8 V, tt, 25 C, the kit's
* own model library.  Run from the repository, with PDK_ROOT set (ngspice does not read the
* environment in a .lib path, so sed writes it in):
*   mkdir -p /tmp/se && sed "s|\$PDK_ROOT|$PDK_ROOT|" docs/runs/stress_effect.sp > /tmp/se/se.sp
*   cp $PDK_ROOT/sky130A/libs.tech/combined/spinit /tmp/se/.spiceinit && (cd /tmp/se && ngspice -b se.sp)
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option scale=1e-6
.temp 25
vg g 0 1.8
vn0 dn0 0 1.8
vn1 dn1 0 1.8
xn0 dn0 g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xn1 dn1 g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=0.265e-6 sb=0.265e-6 sd=0.28e-6
vs s 0 1.8
vp0 dp0 0 0
vp1 dp1 0 0
xp0 dp0 0 s s sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18
xp1 dp1 0 s s sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18 sa=0.265e-6 sb=0.265e-6 sd=0.28e-6
.control
set num_threads=1
op
echo "nfet_01v8 0.65/0.15: id without sa/sb/sd $&i(vn0) A, with $&i(vn1) A"
echo "pfet_01v8_hvt 1.0/0.18: id without sa/sb/sd $&i(vp0) A, with $&i(vp1) A"
let rn = (i(vn1) / i(vn0) - 1) * 100
let rp = (i(vp1) / i(vp0) - 1) * 100
echo "change with sa/sb/sd: nfet $&rn %, pfet $&rp %"
.endc
.end
