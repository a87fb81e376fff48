* psrr: supply to output, with the trim pins driven from vdd, at every code

.include $ROOT/spice/biquad.spice

.param iref_ua=10

vdd vdd 0 dc {vdd} ac 1
vss vss 0 0
iref vdd iref {iref_ua*1u}
rref vdd iref 20meg
cref iref vss 0.2p
vpd pd vss 0

* A high trim pin follows vdd, as a register on the filter's own supply would drive it.
* The code's bits and the switch to quiet pins (vquiet at 1 V) are DC sources that the
* control section alters, so that each operating point starts from the last one.
vbit0 bit0 vss 0
vbit1 bit1 vss 0
vbit2 bit2 vss 0
vbit3 bit3 vss 0
vquiet quiet vss 0
bt0 trim0 vss v = v(bit0) * ((1 - v(quiet)) * v(vdd) + v(quiet) * {vdd})
bt1 trim1 vss v = v(bit1) * ((1 - v(quiet)) * v(vdd) + v(quiet) * {vdd})
bt2 trim2 vss v = v(bit2) * ((1 - v(quiet)) * v(vdd) + v(quiet) * {vdd})
bt3 trim3 vss v = v(bit3) * ((1 - v(quiet)) * v(vdd) + v(quiet) * {vdd})

* input at rest, 1 kOhm a side like a follower output
vsp sp vss dc 0.3
vsn sn vss dc 0.3
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn trim0 trim1 trim2 trim3 iref pd vdd vss biquad
cop outp vss 1p
con outn vss 1p

.control
set num_threads=1

* worst over the codes, with ripple on the trim pins (q = 0) and without (q = 1); the
* results are kept in shell variables because each ac run starts a new plot
set worst0 = -1000
set worst1 = -1000
set code0 = -1
set code1 = -1
set cmworst = -1000
set runs = 0
foreach q 0 1
  set c = 0
  while $c < 16
    alter vquiet dc = $q
    let b0 = $c % 2
    let b1 = floor($c / 2) % 2
    let b2 = floor($c / 4) % 2
    let b3 = floor($c / 8) % 2
    alter vbit0 dc = $&b0
    alter vbit1 dc = $&b1
    alter vbit2 dc = $&b2
    alter vbit3 dc = $&b3
    ac lin 3 1e6 39e6
    let diff = db(mag(v(outp) - v(outn)))
    let cm = db(mag((v(outp) + v(outn)) / 2))
    if length(diff) = 3
      let d20 = diff[1]
      let c1 = cm[0]
      let n = $runs + 1
      set runs = "$&n"
      if $q = 0
        if d20 > $worst0
          set worst0 = "$&d20"
          set code0 = $c
        end
        if c1 > $cmworst
          set cmworst = "$&c1"
        end
      else
        if d20 > $worst1
          set worst1 = "$&d20"
          set code1 = $c
        end
      end
    end
    let cnext = $c + 1
    set c = "$&cnext"
  end
end

* every one of the 32 runs must have given its points
if $runs = 32
  echo vdd_diff_db = $worst0
  echo vdd_diff_code = $code0
  echo vdd_diff_quiet_db = $worst1
  echo vdd_diff_quiet_code = $code1
  echo vdd_cm_1mhz_db = $cmworst
else
  echo psrr: only $runs of 32 runs gave a result
end
.endc
.end
