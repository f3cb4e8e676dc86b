outgate: enable and disable at several clock phases, cleared start, pulse widths and power into 200 fF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/outgate.sp
.option method=trap
.param period=240.385p

.subckt bench_driver VDD VSS A Y
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* 4.16 GHz clock through an inverter like the tank buffer output
vck cksrc 0 pulse({vdd} 0 0.5n 30p 30p {period/2-30p} {period})
rck cksrc ckin 100
xckdrv vdd vss ckin ck bench_driver
cw_ck ck 0 5f

* enable from the 80 MHz logic at unrelated phases, clear released at 4 ns
ven ensrc 0 pwl(0 0 10.013n 0 10.113n {vdd} 15.071n {vdd} 15.171n 0 20.129n 0 20.229n {vdd} 25.187n {vdd} 25.287n 0
+ 30.245n 0 30.345n {vdd} 35.303n {vdd} 35.403n 0 40.361n 0 40.461n {vdd} 45.419n {vdd} 45.519n 0)
ren ensrc out_en 500
cw_out_en out_en 0 10f
vclr clrsrc 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
rclr clrsrc clear 500
cw_clear clear 0 10f

xdut vdd vss ck out_en clear clk_out outgate
cload clk_out 0 200f

* every flip-flop starts in its enabled state and must be cleared
.ic v(xdut.sync1)=0 v(xdut.sync2)={vdd} v(xdut.sync3)=0 v(xdut.enable)={vdd}

.tran 1p 50n 0 5p

.control
set num_threads=1
run
let supply = v(vdd)[0]
let half = supply/2

* pulse widths and extra edges: golvane-measure pulses reads this table
set wr_singlescale
set wr_vecnames
wrdata outgate.txt v(ck) v(clk_out) v(out_en) v(clear)

meas tran ion avg i(vdd) from=12n to=15n > /dev/null
meas tran ioff avg i(vdd) from=17n to=20n > /dev/null
meas tran t_first when v(clk_out)=half rise=1 > /dev/null
let power_mw = -ion * supply * 1e3
let idle_power_mw = -ioff * supply * 1e3
let first_edge_ns = t_first * 1e9

echo "power_mw = $&power_mw"
echo "idle_power_mw = $&idle_power_mw"
echo "first_edge_ns = $&first_edge_ns"
.endc
.end
