* differential centre-tapped coil, pi model
* Q = 11.0 at 16 GHz (differential impedance, centre tap grounded); 403 pH between p and n,
* 420 pH effective at 16 GHz with the shunt capacitance
.subckt coil p n ct gnd
l1 p a 155p
r1 a ct 1.7
l2 ct b 155p
r2 b n 1.7
k1 l1 l2 0.3

* winding to winding
cpn p n 4f

* oxide and substrate under each half
cop p sp 12f
rop sp gnd 100
con n sn 12f
ron sn gnd 100
cct ct sct 10f
rct sct gnd 100
.ends coil
