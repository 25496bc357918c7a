* npx_and2 energy of one edge, apart from the characteriser: A rises with B high, 50 ps slew, 4 fF loads
.lib @MODELS@/cornerMOSlv.lib mos_tt
.include @NETLIST@
.temp 25
.option klu method=gear reltol=1e-4
.param vdd=1.2 full=83.333p delay=0.3n load=4f
xdut a a_n b b_n y y_n vdd vss npx_and2
vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 pulse(0 {vdd} {delay} {full} {full} 10n 20n)
va_n a_n 0 pulse({vdd} 0 {delay} {full} {full} 10n 20n)
vb b 0 {vdd}
vb_n b_n 0 0
cy y 0 {load}
cy_n y_n 0 {load}
.control
set num_threads=1
tran 1p 3n
meas tran qdd integ i(vvdd) from=0.3n to=2.341667n
meas tran qa integ i(va) from=0.3n to=2.341667n
meas tran qa_n integ i(va_n) from=0.3n to=2.341667n
meas tran qb integ i(vb) from=0.3n to=2.341667n
meas tran qb_n integ i(vb_n) from=0.3n to=2.341667n
* charge drawn from VDD and from every input that gives charge, less the CV2 of the rising Y
let given = (abs(qa) - qa + abs(qa_n) - qa_n + abs(qb) - qb + abs(qb_n) - qb_n) / 2
let drawn = given - qdd
let energy = 1.2 * drawn - 4f * 1.44
print energy
.endc
.end
