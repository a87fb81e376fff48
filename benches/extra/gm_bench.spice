* single-cell Gm benches, each with its own bias cell from a 10 uA iref

* gm_large on a cap_trim at code 7, output common mode held by the cmfb cell
.subckt gm_large_load x y inp inn outp outn on off vdd vss
iref vdd iref 10u
vpd pd vss 0
xbias iref pd vbn vbnc vbp vcasn vcm vdd vss bias
einp inp vcm x vss 1
einn inn vcm y vss 1
x1 inp inn outp outn vbn vbnc vbp vcmfb vcasn vdd vss gm_large
xcap outp outn on on on off vss cap_trim nfix=15
xcmfb outp outn vcm vcmfb vbn vdd vss cmfb
.ends gm_large_load

* gm_large into a differential short held at vcm, vap and van read the output currents
.subckt gm_large_short x y inp inn outp outn vdd vss
iref vdd iref 10u
vpd pd vss 0
xbias iref pd vbn vbnc vbp vcasn vcm vdd vss bias
einp inp vcm x vss 1
einn inn vcm y vss 1
x1 inp inn outp outn vbn vbnc vbp vcmfb vcasn vdd vss gm_large
xcmfb outp outn vcm vcmfb vbn vdd vss cmfb
vap outp holdp 0
van outn holdn 0
eholdp holdp vss vcm vss 1
eholdn holdn vss vcm vss 1
.ends gm_large_short

* gm_small into the same short
.subckt gm_small_short x y inp inn outp outn vdd vss
iref vdd iref 10u
vpd pd vss 0
xbias iref pd vbn vbnc vbp vcasn vcm vdd vss bias
einp inp vcm x vss 1
einn inn vcm y vss 1
x1 inp inn outp outn vbn vbnc vbp vcmfb vcasn vdd vss gm_small
* vcmfb comes from a cmfb cell on the held outputs, as in gm_large_short, so both
* short benches bias their loads alike. The hold sources take up any load error, so
* Gm3 does not depend on it (vcmfb tied to vbp gives the same figure to six digits).
xcmfb outp outn vcm vcmfb vbn vdd vss cmfb
vap outp holdp 0
van outn holdn 0
eholdp holdp vss vcm vss 1
eholdn holdn vss vcm vss 1
.ends gm_small_short
