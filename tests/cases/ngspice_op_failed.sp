* an operating point that no method finds: a latch of ideal switches pulling both ways
v1 a 0 dc 1
b1 x 0 i = 1e3*tanh(1e6*(v(x)-0.5)) 
r1 x a 1
b2 y 0 i = -1e3*tanh(1e6*(v(y)-v(x)))
r2 y 0 1
.options itl1=3 gminsteps=1 srcsteps=1
.control
op
print v(x)
.endc
.end
