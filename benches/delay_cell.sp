delay cell at mid-span, loaded by the next cell
.include spice/delay_cell.sp
.include spice/bias_gen.sp
.param dv=0.35
Vdd vdd 0 {vdd}
Vdv vdd vctrl {dv}
Ven en 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Xbias vctrl vbp vbn en vdd 0 bias_gen

* DRIVE
* The first cell shapes the source edges into ring-like edges for the cell under test.
Va sa 0 pulse({vdd-dv} {vdd} 0.2n 25p 25p 0.475n 1n)
Vb sb 0 pulse({vdd} {vdd-dv} 0.2n 25p 25p 0.475n 1n)
Ra sa ia 100
Rb sb ib 100
Xdrv ia ib p0 n0 vbp vbn b0 b1 b2 vdd 0 delay_cell

* CELL UNDER TEST AND ITS LOAD
Xdut p0 n0 p1 n1 vbp vbn b0 b1 b2 vdd 0 delay_cell
Xload p1 n1 p2 n2 vbp vbn b0 b1 b2 vdd 0 delay_cell

.options method=trap
.control
tran 1p 3n
let din = v(p0) - v(n0)
let dout = v(p1) - v(n1)
meas tran tin_r when din=0 rise=2
meas tran tout_r when dout=0 rise=2
meas tran tin_f when din=0 fall=2
meas tran tout_f when dout=0 fall=2
meas tran vhigh max v(p1) from=1.5n to=3n
meas tran vlow min v(p1) from=1.5n to=3n
let delay_rise_ps = (tout_r - tin_r)*1e12
let delay_fall_ps = (tout_f - tin_f)*1e12
let swing_mv = (vhigh - vlow)*1e3
let low_level_mv = vlow*1e3
let vctrl_mv = v(vctrl)[0]*1e3
print delay_rise_ps delay_fall_ps swing_mv low_level_mv vctrl_mv
.endc
.end
