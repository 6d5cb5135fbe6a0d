controller current with the ac nodes held at vss
.include cells/kanuka_rectifier.spice

* rail through 1 ohm with a 1 us edge
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vout 1
xdut ac1 ac2 vout 0 vref kanuka_rectifier
rac1 ac1 0 1
rac2 ac2 0 1

vreference reference 0 {vref}
rreference reference vref 10k

.control
save v(supply) v(vout) i(vsupply)
tran 5n 50u 0 20n
meas tran supply_a avg i(vsupply) from=40u to=50u
let iq_ua = -supply_a * 1e6
print iq_ua
.endc
.end
