* Tian's two injections on an amplifier of known loop gain, as in benches/model/bode.sp

* gain -A/(1 + jf/fp) from x, out through Zo into fbd, fbd loaded by Zl and x by Zi
.param gain=2000 pole=1.5k rout=2k rload=17.5k cload=10p rin=50k cin=0.5p
EGAIN inner 0 x 0 {-gain}
RPOLE inner lag 1k
CPOLE lag 0 {1/(2*3.14159265358979*1k*pole)}
EBUFFER drive 0 lag 0 1
ROUT drive fbd {rout}
RLOAD fbd 0 {rload}
CLOAD fbd 0 {cload}
RIN x 0 {rin}
CIN x 0 {cin}

VTIAN x fbd DC 0 AC 1
ITIAN 0 x DC 0 AC 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(x) v(fbd) i(vtian)

ac dec 40 1k 100meg
wrdata bode_v.txt v(x) v(fbd) i(vtian)

alter vtian acmag=0
alter itian acmag=1
ac dec 40 1k 100meg
wrdata bode_i.txt v(x) v(fbd) i(vtian)
.endc
.end
