* supply, reference current, trim pins and output load, shared by the filter benches

.param code=7
.param iref_ua=10

vdd vdd 0 {vdd}
vss vss 0 0

* reference current, mirror-like output impedance
iref vdd iref {iref_ua*1u}
rref vdd iref 20meg
cref iref vss 0.2p

* power-down pin, low: on; pd_at moves the rising edge into a run, pd_high holds it high
.param pd_at=1 pd_high=0
vpd pd vss pwl(0 {pd_high*vdd} {pd_at} {pd_high*vdd} {pd_at+2n} {vdd})

* static trim pins
vt0 trim0 vss {vdd*(code%2)}
vt1 trim1 vss {vdd*(floor(code/2)%2)}
vt2 trim2 vss {vdd*(floor(code/4)%2)}
vt3 trim3 vss {vdd*(floor(code/8)%2)}

* next stage, 1 pF a side
cop outp vss 1p
con outn vss 1p
