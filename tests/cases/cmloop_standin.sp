* lane with a known loop gain, T = k c / ((1 + s/w1) (1 + s/w2) (1 + s/(q wr) + s^2/wr^2)),
* where c = 1 + the code weights times the code bits
.subckt lane outp outn vctr sense iref vcmref s0 s1 s2 i0 i1 en dp dn pe_p pe_n pe_pb pe_nb vdd vss
+ k=10 f1=100k f2=1t fr=1t q=0.5 ws0=0 ws1=0 ws2=0 wi0=0 wi1=0
bfirst vss a i = k * v(sense) * (1 + (ws0*v(s0) + ws1*v(s1) + ws2*v(s2) + wi0*v(i0) + wi1*v(i1)) / v(vdd))
rfirst a vss 1
cfirst a vss {1 / (6.283185307179586 * f1)}

gsecond vss b a vss 1
rsecond b vss 1
csecond b vss {1 / (6.283185307179586 * f2)}

* resonance, unit impedance at fr
ethird c vss b vss 1
rthird c d {1 / q}
lthird d e {1 / (6.283185307179586 * fr)}
cthird e vss {1 / (6.283185307179586 * fr)}
eout vctr vss e vss -1

rloadp outp vss 1k
rloadn outn vss 1k
lbreak vctr sense 1g
cinj sense inj 1
vinj inj vss dc 0 ac 1
.ends lane

.subckt trace_long inp inn outp outn
rp inp outp 5
rn inn outn 5
.ends trace_long

.subckt trace_short inp inn outp outn
rp inp outp 2
rn inn outn 2
.ends trace_short
