* model cubic: the in-loop cells' large-signal currents, with the band-pass, low-pass and
* Gm5 gate nets held at their operating point and one differential voltage swept at a time

.include @HEADER@
.options reltol=1e-4 method=gear
.include @NETLIST@
.include @TOP@
.include @ROOT@/benches/fixture.inc

vsp sp vss dc 0.3
vsn sn vss dc 0.3
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn trim0 trim1 trim2 trim3 iref pd vdd vss bpp bpn lpp lpn gp gn biquad_probe

* The nets are held by sources at the operating point of the whole filter (blocks.sp), each
* side moved by half of one sweep voltage, and each through a 0 V source that reads its
* current into the net.
vdbp dbp 0 dc 0
vdlp dlp 0 dc 0
vdg dg 0 dc 0
bbpp fbpp 0 v = @OP_BPP@ + 0.5 * v(dbp)
bbpn fbpn 0 v = @OP_BPN@ - 0.5 * v(dbp)
blpp flpp 0 v = @OP_LPP@ + 0.5 * v(dlp)
blpn flpn 0 v = @OP_LPN@ - 0.5 * v(dlp)
bgp fgp 0 v = @OP_GP@ + 0.5 * v(dg)
bgn fgn 0 v = @OP_GN@ - 0.5 * v(dg)
vmbpp fbpp bpp 0
vmbpn fbpn bpn 0
vmlpp flpp lpp 0
vmlpn flpn lpn 0
vmgp fgp gp 0
vmgn fgn gn 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* band-pass node: Gm3 and the node's loss into it, Gm1 into the low-pass node, the buffer
dc vdbp -0.2 0.2 0.01
let ibp = (i(vmbpp) - i(vmbpn)) / 2
let ilp = (i(vmlpp) - i(vmlpn)) / 2
let vout = v(outp) - v(outn)
wrdata sweep_bp.dat ibp ilp vout

* low-pass node: Gm2 into the band-pass node
dc vdlp -0.2 0.2 0.01
let ibp = (i(vmbpp) - i(vmbpn)) / 2
let ilp = (i(vmlpp) - i(vmlpn)) / 2
wrdata sweep_lp.dat ibp ilp

* Gm5's gates
dc vdg -0.2 0.2 0.01
let ibp = (i(vmbpp) - i(vmbpn)) / 2
let ilp = (i(vmlpp) - i(vmlpn)) / 2
wrdata sweep_gate.dat ibp ilp
.endc
.end
