* psrr: supply to output, with the trim pins driven from vdd, at every code

.include $ROOT/spice/biquad.spice

.param code=7 iref_ua=10 quiet=0
.param bit0={code%2} bit1={floor(code/2)%2} bit2={floor(code/4)%2} bit3={floor(code/8)%2}

vdd vdd 0 dc {vdd} ac 1
vss vss 0 0
iref vdd iref {iref_ua*1u}
rref vdd iref 20meg
cref iref vss 0.2p
vpd pd vss 0

* A high trim pin follows vdd, as a register on the filter's own supply would drive it.
* quiet=1 keeps the pins' levels and drops their ripple.
bt0 trim0 vss v = {bit0} * ((1 - {quiet}) * v(vdd) + {quiet} * {vdd})
bt1 trim1 vss v = {bit1} * ((1 - {quiet}) * v(vdd) + {quiet} * {vdd})
bt2 trim2 vss v = {bit2} * ((1 - {quiet}) * v(vdd) + {quiet} * {vdd})
bt3 trim3 vss v = {bit3} * ((1 - {quiet}) * v(vdd) + {quiet} * {vdd})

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
    alterparam quiet = $q
    alterparam code = $c
    reset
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
