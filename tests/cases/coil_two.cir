Two coil Q known answers: 3 nH with 2.3 ohm, and 1 nH with 0.5 ohm
vcoil p1 0 dc 0 ac 1
L1 p1 n1 3n
R1 n1 0 2.3
vtia p2 0 dc 0 ac 1
L2 p2 n2 1n
R2 n2 0 0.5

.control
ac dec 17 1e7 1e10
write coil.raw i(vcoil) i(vtia)
.endc
.end
