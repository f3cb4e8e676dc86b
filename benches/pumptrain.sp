charge pump in a pulse train from the detector: charge a cycle at zero lead and after lead reversals
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/bias.sp
.include spice/pfd.sp
.include spice/pump.sp
.include spice/pumpamp.sp
.include spice/filter.sp
.include spice/coil.sp
.include spice/osc.sp
* KLU: each cycle's charge within 0.3 fC of the default solver's, 12 % sooner (tt)
.option method=trap klu

.subckt bench_driver VDD VSS A Y
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

vdd vdd 0 {vdd}

* Lead of REF over DIV in each reference cycle, positive for UP: nine cycles at zero lead, then for
* each of 0.1, 0.6 and 1 ns eight cycles one way and two reversals of eight cycles each
.param short=100p mid=600p long=1n
.func lead(k) {k < 9 ? 0 : k < 17 ? short : k < 25 ? 0 - short : k < 33 ? short
+ : k < 41 ? 0 - mid : k < 49 ? mid : k < 57 ? 0 - mid
+ : k < 65 ? long : k < 73 ? 0 - long : long}
.func tref(k) {3n + k*6.25n}
.func fall(k) {tref(k) + lead(k)}

* inverted clocks through 100 ohm into inverters, as the reference buffer and divider drive the detector
vref refsrc 0 pulse({vdd} 0 3n 60p 60p 3.065n 6.25n)
vdiv divsrc 0 pwl(0 {vdd}
+ {fall(0)} {vdd} {fall(0)+60p} 0 {fall(0)+2n} 0 {fall(0)+2.06n} {vdd}
+ {fall(1)} {vdd} {fall(1)+60p} 0 {fall(1)+2n} 0 {fall(1)+2.06n} {vdd}
+ {fall(2)} {vdd} {fall(2)+60p} 0 {fall(2)+2n} 0 {fall(2)+2.06n} {vdd}
+ {fall(3)} {vdd} {fall(3)+60p} 0 {fall(3)+2n} 0 {fall(3)+2.06n} {vdd}
+ {fall(4)} {vdd} {fall(4)+60p} 0 {fall(4)+2n} 0 {fall(4)+2.06n} {vdd}
+ {fall(5)} {vdd} {fall(5)+60p} 0 {fall(5)+2n} 0 {fall(5)+2.06n} {vdd}
+ {fall(6)} {vdd} {fall(6)+60p} 0 {fall(6)+2n} 0 {fall(6)+2.06n} {vdd}
+ {fall(7)} {vdd} {fall(7)+60p} 0 {fall(7)+2n} 0 {fall(7)+2.06n} {vdd}
+ {fall(8)} {vdd} {fall(8)+60p} 0 {fall(8)+2n} 0 {fall(8)+2.06n} {vdd}
+ {fall(9)} {vdd} {fall(9)+60p} 0 {fall(9)+2n} 0 {fall(9)+2.06n} {vdd}
+ {fall(10)} {vdd} {fall(10)+60p} 0 {fall(10)+2n} 0 {fall(10)+2.06n} {vdd}
+ {fall(11)} {vdd} {fall(11)+60p} 0 {fall(11)+2n} 0 {fall(11)+2.06n} {vdd}
+ {fall(12)} {vdd} {fall(12)+60p} 0 {fall(12)+2n} 0 {fall(12)+2.06n} {vdd}
+ {fall(13)} {vdd} {fall(13)+60p} 0 {fall(13)+2n} 0 {fall(13)+2.06n} {vdd}
+ {fall(14)} {vdd} {fall(14)+60p} 0 {fall(14)+2n} 0 {fall(14)+2.06n} {vdd}
+ {fall(15)} {vdd} {fall(15)+60p} 0 {fall(15)+2n} 0 {fall(15)+2.06n} {vdd}
+ {fall(16)} {vdd} {fall(16)+60p} 0 {fall(16)+2n} 0 {fall(16)+2.06n} {vdd}
+ {fall(17)} {vdd} {fall(17)+60p} 0 {fall(17)+2n} 0 {fall(17)+2.06n} {vdd}
+ {fall(18)} {vdd} {fall(18)+60p} 0 {fall(18)+2n} 0 {fall(18)+2.06n} {vdd}
+ {fall(19)} {vdd} {fall(19)+60p} 0 {fall(19)+2n} 0 {fall(19)+2.06n} {vdd}
+ {fall(20)} {vdd} {fall(20)+60p} 0 {fall(20)+2n} 0 {fall(20)+2.06n} {vdd}
+ {fall(21)} {vdd} {fall(21)+60p} 0 {fall(21)+2n} 0 {fall(21)+2.06n} {vdd}
+ {fall(22)} {vdd} {fall(22)+60p} 0 {fall(22)+2n} 0 {fall(22)+2.06n} {vdd}
+ {fall(23)} {vdd} {fall(23)+60p} 0 {fall(23)+2n} 0 {fall(23)+2.06n} {vdd}
+ {fall(24)} {vdd} {fall(24)+60p} 0 {fall(24)+2n} 0 {fall(24)+2.06n} {vdd}
+ {fall(25)} {vdd} {fall(25)+60p} 0 {fall(25)+2n} 0 {fall(25)+2.06n} {vdd}
+ {fall(26)} {vdd} {fall(26)+60p} 0 {fall(26)+2n} 0 {fall(26)+2.06n} {vdd}
+ {fall(27)} {vdd} {fall(27)+60p} 0 {fall(27)+2n} 0 {fall(27)+2.06n} {vdd}
+ {fall(28)} {vdd} {fall(28)+60p} 0 {fall(28)+2n} 0 {fall(28)+2.06n} {vdd}
+ {fall(29)} {vdd} {fall(29)+60p} 0 {fall(29)+2n} 0 {fall(29)+2.06n} {vdd}
+ {fall(30)} {vdd} {fall(30)+60p} 0 {fall(30)+2n} 0 {fall(30)+2.06n} {vdd}
+ {fall(31)} {vdd} {fall(31)+60p} 0 {fall(31)+2n} 0 {fall(31)+2.06n} {vdd}
+ {fall(32)} {vdd} {fall(32)+60p} 0 {fall(32)+2n} 0 {fall(32)+2.06n} {vdd}
+ {fall(33)} {vdd} {fall(33)+60p} 0 {fall(33)+2n} 0 {fall(33)+2.06n} {vdd}
+ {fall(34)} {vdd} {fall(34)+60p} 0 {fall(34)+2n} 0 {fall(34)+2.06n} {vdd}
+ {fall(35)} {vdd} {fall(35)+60p} 0 {fall(35)+2n} 0 {fall(35)+2.06n} {vdd}
+ {fall(36)} {vdd} {fall(36)+60p} 0 {fall(36)+2n} 0 {fall(36)+2.06n} {vdd}
+ {fall(37)} {vdd} {fall(37)+60p} 0 {fall(37)+2n} 0 {fall(37)+2.06n} {vdd}
+ {fall(38)} {vdd} {fall(38)+60p} 0 {fall(38)+2n} 0 {fall(38)+2.06n} {vdd}
+ {fall(39)} {vdd} {fall(39)+60p} 0 {fall(39)+2n} 0 {fall(39)+2.06n} {vdd}
+ {fall(40)} {vdd} {fall(40)+60p} 0 {fall(40)+2n} 0 {fall(40)+2.06n} {vdd}
+ {fall(41)} {vdd} {fall(41)+60p} 0 {fall(41)+2n} 0 {fall(41)+2.06n} {vdd}
+ {fall(42)} {vdd} {fall(42)+60p} 0 {fall(42)+2n} 0 {fall(42)+2.06n} {vdd}
+ {fall(43)} {vdd} {fall(43)+60p} 0 {fall(43)+2n} 0 {fall(43)+2.06n} {vdd}
+ {fall(44)} {vdd} {fall(44)+60p} 0 {fall(44)+2n} 0 {fall(44)+2.06n} {vdd}
+ {fall(45)} {vdd} {fall(45)+60p} 0 {fall(45)+2n} 0 {fall(45)+2.06n} {vdd}
+ {fall(46)} {vdd} {fall(46)+60p} 0 {fall(46)+2n} 0 {fall(46)+2.06n} {vdd}
+ {fall(47)} {vdd} {fall(47)+60p} 0 {fall(47)+2n} 0 {fall(47)+2.06n} {vdd}
+ {fall(48)} {vdd} {fall(48)+60p} 0 {fall(48)+2n} 0 {fall(48)+2.06n} {vdd}
+ {fall(49)} {vdd} {fall(49)+60p} 0 {fall(49)+2n} 0 {fall(49)+2.06n} {vdd}
+ {fall(50)} {vdd} {fall(50)+60p} 0 {fall(50)+2n} 0 {fall(50)+2.06n} {vdd}
+ {fall(51)} {vdd} {fall(51)+60p} 0 {fall(51)+2n} 0 {fall(51)+2.06n} {vdd}
+ {fall(52)} {vdd} {fall(52)+60p} 0 {fall(52)+2n} 0 {fall(52)+2.06n} {vdd}
+ {fall(53)} {vdd} {fall(53)+60p} 0 {fall(53)+2n} 0 {fall(53)+2.06n} {vdd}
+ {fall(54)} {vdd} {fall(54)+60p} 0 {fall(54)+2n} 0 {fall(54)+2.06n} {vdd}
+ {fall(55)} {vdd} {fall(55)+60p} 0 {fall(55)+2n} 0 {fall(55)+2.06n} {vdd}
+ {fall(56)} {vdd} {fall(56)+60p} 0 {fall(56)+2n} 0 {fall(56)+2.06n} {vdd}
+ {fall(57)} {vdd} {fall(57)+60p} 0 {fall(57)+2n} 0 {fall(57)+2.06n} {vdd}
+ {fall(58)} {vdd} {fall(58)+60p} 0 {fall(58)+2n} 0 {fall(58)+2.06n} {vdd}
+ {fall(59)} {vdd} {fall(59)+60p} 0 {fall(59)+2n} 0 {fall(59)+2.06n} {vdd}
+ {fall(60)} {vdd} {fall(60)+60p} 0 {fall(60)+2n} 0 {fall(60)+2.06n} {vdd}
+ {fall(61)} {vdd} {fall(61)+60p} 0 {fall(61)+2n} 0 {fall(61)+2.06n} {vdd}
+ {fall(62)} {vdd} {fall(62)+60p} 0 {fall(62)+2n} 0 {fall(62)+2.06n} {vdd}
+ {fall(63)} {vdd} {fall(63)+60p} 0 {fall(63)+2n} 0 {fall(63)+2.06n} {vdd}
+ {fall(64)} {vdd} {fall(64)+60p} 0 {fall(64)+2n} 0 {fall(64)+2.06n} {vdd}
+ {fall(65)} {vdd} {fall(65)+60p} 0 {fall(65)+2n} 0 {fall(65)+2.06n} {vdd}
+ {fall(66)} {vdd} {fall(66)+60p} 0 {fall(66)+2n} 0 {fall(66)+2.06n} {vdd}
+ {fall(67)} {vdd} {fall(67)+60p} 0 {fall(67)+2n} 0 {fall(67)+2.06n} {vdd}
+ {fall(68)} {vdd} {fall(68)+60p} 0 {fall(68)+2n} 0 {fall(68)+2.06n} {vdd}
+ {fall(69)} {vdd} {fall(69)+60p} 0 {fall(69)+2n} 0 {fall(69)+2.06n} {vdd}
+ {fall(70)} {vdd} {fall(70)+60p} 0 {fall(70)+2n} 0 {fall(70)+2.06n} {vdd}
+ {fall(71)} {vdd} {fall(71)+60p} 0 {fall(71)+2n} 0 {fall(71)+2.06n} {vdd}
+ {fall(72)} {vdd} {fall(72)+60p} 0 {fall(72)+2n} 0 {fall(72)+2.06n} {vdd}
+ {fall(73)} {vdd} {fall(73)+60p} 0 {fall(73)+2n} 0 {fall(73)+2.06n} {vdd}
+ {fall(74)} {vdd} {fall(74)+60p} 0 {fall(74)+2n} 0 {fall(74)+2.06n} {vdd}
+ {fall(75)} {vdd} {fall(75)+60p} 0 {fall(75)+2n} 0 {fall(75)+2.06n} {vdd}
+ {fall(76)} {vdd} {fall(76)+60p} 0 {fall(76)+2n} 0 {fall(76)+2.06n} {vdd}
+ {fall(77)} {vdd} {fall(77)+60p} 0 {fall(77)+2n} 0 {fall(77)+2.06n} {vdd}
+ {fall(78)} {vdd} {fall(78)+60p} 0 {fall(78)+2n} 0 {fall(78)+2.06n} {vdd}
+ {fall(79)} {vdd} {fall(79)+60p} 0 {fall(79)+2n} 0 {fall(79)+2.06n} {vdd}
+ {fall(80)} {vdd} {fall(80)+60p} 0 {fall(80)+2n} 0 {fall(80)+2.06n} {vdd}
+ )
rref refsrc refin 100
rdiv divsrc divin 100
xrefdrv vdd 0 refin ref bench_driver
xdivdrv vdd 0 divin div bench_driver

xpfd vdd 0 ref div up upb dn dnb late pfd
xbias vdd 0 vdd ib_pump ib_osc ib_amp ib_buf vpreset bias
vib ib_pump ib_pump_in 0
xpump vdd 0 up upb dn dnb 0 preset vpreset ib_pump_in vpump dummy pump
vq vpump vctrl 0
xamp vdd 0 vctrl dummy ib_amp pumpamp
xfilter vctrl 0 filter

* varactor load: the oscillator with its coil and its tail disabled, band code 8, so the varactors
* carry their real gate bias and the tank does not run
xosc vdd 0 tp tn vctrl 0 0 0 vdd 0 ib_osc osc
xcoil tp tn vdd coil
xlb ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* wire loads
cw_ref ref 0 15f
cw_div div 0 15f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_late late 0 10f
cw_vctrl vctrl 0 20f
cw_dummy dummy 0 5f
cw_vpreset vpreset 0 10f
cw_ib_pump ib_pump 0 10f
cw_ib_amp ib_amp 0 10f
cw_ib_osc ib_osc 0 20f
cw_ib_buf ib_buf 0 5f
cw_tp tp 0 10f
cw_tn tn 0 10f

* PRESET holds VCTRL at VPRESET through the pump's own switch at the operating point and over the
* first REF and DIV edges, which clear any state that the detector's edge flip-flops start in
vpre presetsrc 0 pwl(0 0 5n 0 5.06n {vdd})
rpre presetsrc presetin 100
xpredrv vdd 0 presetin preset bench_driver
cw_preset preset 0 5f
.nodeset v(xpfd.qup)=0 v(xpfd.xup.qb)={vdd} v(xpfd.qdn)=0 v(xpfd.xdn.qb)={vdd}

.include benches/pumptrain_measure.sp
.end
