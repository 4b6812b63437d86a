* a negative resistance against a capacitor: the tran stops on a too small timestep
v1 in 0 pulse(0 1 1n 1p 1p 1n 2n)
r1 in a 1k
c1 a 0 1p
b1 a 0 i = -10*tanh(1e3*v(a))*v(a)
.control
tran 1p 5n
meas tran late find v(a) at=4n
echo "feral late = $&late"
.endc
.end
