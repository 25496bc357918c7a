* npx_and2 energy of one edge by a second route: A rises with B high, inputs driven by inverters on supplies of their own
.lib @MODELS@/cornerMOSlv.lib mos_tt
.include @NETLIST@
.temp 25
.option klu method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-17
.param vdd=1.2 load=4f delay=0.3n edge=1p

.subckt driver in out supply
xmp out in supply supply sg13_lv_pmos w=0.6u l=0.13u
xmn out in 0 0 sg13_lv_nmos w=0.3u l=0.13u
.ends

xdut a a_n b b_n y y_n vdd 0 npx_and2
vvdd vdd 0 {vdd}
cy y 0 {load}
cy_n y_n 0 {load}

* driver inputs: A and A_N switch, B high and B_N low throughout
vin_a in_a 0 pwl(0 {vdd} {delay} {vdd} {delay + edge} 0)
vin_a_n in_a_n 0 pwl(0 0 {delay} 0 {delay + edge} {vdd})
vin_b in_b 0 0
vin_b_n in_b_n 0 {vdd}

* drivers of the cell
vdrive drive 0 {vdd}
xa in_a a drive driver
xa_n in_a_n a_n drive driver
xb in_b b drive driver
xb_n in_b_n b_n drive driver

* the same drivers driving nothing, for their own share
vown own 0 {vdd}
xoa in_a oa own driver
xoa_n in_a_n oa_n own driver
xob in_b ob own driver
xob_n in_b_n ob_n own driver

.control
set num_threads=1
tran 0.5p 3n
meas tran slew trig v(a) val=0.24 rise=1 targ v(a) val=0.96 rise=1
meas tran middle when v(a)=0.6 rise=1
let stop = middle + 2n
meas tran qdd integ i(vvdd) from=0.3n to=$&stop
meas tran qdrive integ i(vdrive) from=0.3n to=$&stop
meas tran qown integ i(vown) from=0.3n to=$&stop
* the cell's leakage at DC, before the edge
meas tran idd find i(vvdd) at=0.2n
meas tran idrive find i(vdrive) at=0.2n
meas tran iown find i(vown) at=0.2n
let leakage = -1.2 * (idd + idrive - iown) * (stop - 0.3n)
* supplies' energy less the drivers' own, the leakage and the CV2 of the rising Y
let energy = -1.2 * (qdd + qdrive - qown) - leakage - 4f * 1.44
* the cell's own supply alone, as the Liberty power tables take it
let supply = -1.2 * qdd + 1.2 * idd * (stop - 0.3n) - 4f * 1.44
print slew energy supply middle
set wr_singlescale
wrdata waves.txt v(a) v(a_n) v(b) v(b_n)
.endc
.end
