* trimstep_corner: node common modes when the trim code steps from 7 to 8 and back, every bit switching

.include $ROOT/spice/biquad.spice

.param code=7 next=8

* Supply, reference and trim pins ramp up together over 1 us, as at power-up. The plates
* of the units that are off then float up with their node, and the first code change
* has to pull them to ground; starting from a DC operating point would hide that.
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
iref vdd iref pwl(0 0 1u 10u)
rref vdd iref 20meg
cref iref vss 0.2p
vpd pd vss 0

* code to next at 4 us and back at 8 us, every bit with 1 ns edges
vsel sel vss pwl(0 0 4u 0 4.001u 1 8u 1 8.001u 0)
.param c0={code%2} c1={floor(code/2)%2} c2={floor(code/4)%2} c3={floor(code/8)%2}
.param d0={next%2 - c0} d1={floor(next/2)%2 - c1} d2={floor(next/4)%2 - c2} d3={floor(next/8)%2 - c3}
bt0 trim0 vss v = v(vdd) * ({c0} + {d0} * v(sel))
bt1 trim1 vss v = v(vdd) * ({c1} + {d1} * v(sel))
bt2 trim2 vss v = v(vdd) * ({c2} + {d2} * v(sel))
bt3 trim3 vss v = v(vdd) * ({c3} + {d3} * v(sel))

* source held at its 0.3 V common mode through 1 kOhm a side
vsp sp vss 0.3
vsn sn vss 0.3
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn trim0 trim1 trim2 trim3 iref pd vdd vss biquad
cop outp vss 1p
con outn vss 1p

.control
set num_threads=1

  save vdd sel outp outn trim0 trim1 trim2 trim3 xdut.xf.bpp xdut.xf.bpn xdut.xf.lpp xdut.xf.lpn
  tran 1n 12u 0 2n
  let bp = (v(xdut.xf.bpp) + v(xdut.xf.bpn))/2
  let lp = (v(xdut.xf.lpp) + v(xdut.xf.lpn))/2
  let vout = v(outp) - v(outn)
  let band = 5m

  * codes on the trim pins before and after the first change
  let supply = v(vdd)[length(v(vdd)) - 1]
  let pins = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3))/supply
  let code_from = -1
  meas tran code_from find pins at=3u
  let code_to = -1
  meas tran code_to find pins at=6u
  echo code_from = $&code_from
  echo code_to = $&code_to

  * Each change is followed by 4 us. The level before it is the mean over the
  * 0.5 us before the edge, the final value the mean over the window's last 0.5 us.
  * A failed meas keeps its old value, so each result starts at 1e9 and counts
  * only if it changed.
  foreach n 1 2
    let start = 4u + ($n - 1)*4u
    let stop = start + 4u
    let before_from = start - 0.5u
    let final_from = stop - 0.5u

    * node common modes, peak excursion and settling
    foreach s bp lp
      let before = 1e9
      let final = 1e9
      let high = 1e9
      let low = 1e9
      let worst = 1e9
      let late = 1e9
      meas tran before avg $s from=$&before_from to=$&start
      meas tran final avg $s from=$&final_from to=$&stop
      let deviation = $s - before
      let error = abs($s - final)
      meas tran high max deviation from=$&start to=$&stop
      meas tran low min deviation from=$&start to=$&stop
      meas tran worst max error from=$&start to=$&stop
      meas tran late max error from=$&final_from to=$&stop
      if before < 1e8 and final < 1e8 and high < 1e8 and low < 1e8 and worst < 1e8 and late < band
        if high > -low
          let peak = high*1e3
        else
          let peak = low*1e3
        end
        echo {$s}_peak{$n}_mv = $&peak

        * the last entry into the band, searched for only if the node left it
        if worst > band
          let entry = -1
          meas tran entry when error=$&band fall=last from=$&start to=$&stop
          if entry > start
            let settle = (entry - start)*1e6
            echo {$s}_settle{$n}_us = $&settle
          end
        else
          echo {$s}_settle{$n}_us = 0
        end
      else
        echo {$s} not settled after change $n
      end
    end

    * differential output, largest change from its level before the edge
    let before = 1e9
    let high = 1e9
    let low = 1e9
    meas tran before avg vout from=$&before_from to=$&start
    let deviation = vout - before
    meas tran high max deviation from=$&start to=$&stop
    meas tran low min deviation from=$&start to=$&stop
    if before < 1e8 and high < 1e8 and low < 1e8
      if high > -low
        let step = high*1e3
      else
        let step = low*1e3
      end
      echo out_step{$n}_mv = $&step
    end
  end
.endc
.end
