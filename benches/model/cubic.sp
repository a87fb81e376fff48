* model cubic: the cells' small-signal figures at 20 MHz against a differential offset on
* the band-pass node, the low-pass node and Gm5's gates, each net held by sources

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
* side moved by half of one offset and its AC drive, and each through a 0 V source that
* reads its current into the net.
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
alterparam code = @CODE@
reset
let offsets = vector(13) * 0.025 - 0.15

* band-pass node: its own admittance, Gm1 into the low-pass node, the buffer
let k = 0
while k < 13
  let offset = offsets[k]
  alter vdbp dc = offset
  alter vdbp ac = 1
  ac lin 1 20e6 20e6
  let ybp = (i(vmbpp) - i(vmbpn)) / 2
  let ylp = (i(vmlpp) - i(vmlpn)) / 2
  let vout = v(outp) - v(outn)
  wrdata offset_bp{$&k}.dat ybp ylp vout
  let k = k + 1
end
alter vdbp dc = 0
alter vdbp ac = 0

* low-pass node: Gm2 into the band-pass node, its own admittance
let k = 0
while k < 13
  let offset = offsets[k]
  alter vdlp dc = offset
  alter vdlp ac = 1
  ac lin 1 20e6 20e6
  let ybp = (i(vmbpp) - i(vmbpn)) / 2
  let ylp = (i(vmlpp) - i(vmlpn)) / 2
  wrdata offset_lp{$&k}.dat ybp ylp
  let k = k + 1
end
alter vdlp dc = 0
alter vdlp ac = 0

* Gm5's gates
let k = 0
while k < 13
  let offset = offsets[k]
  alter vdg dc = offset
  alter vdg ac = 1
  ac lin 1 20e6 20e6
  let ybp = (i(vmbpp) - i(vmbpn)) / 2
  wrdata offset_gate{$&k}.dat ybp
  let k = k + 1
end
.endc
.end
