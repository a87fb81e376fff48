* trimsweep: F0 at every trim code and the largest step between adjacent codes

.include $ROOT/spice/biquad.spice
.include $ROOT/benches/fixture.inc

vsp sp vss dc 0.3 ac 0.5
vsn sn vss dc 0.3 ac -0.5
rsp sp inp 1k
rsn sn inn 1k

xdut inp inn outp outn trim0 trim1 trim2 trim3 iref pd vdd vss biquad

.control
set num_threads=1
set c = 0
set last = -1
let worst = 0
while $c < 16
  alterparam code = $c
  reset
  ac lin 601 10e6 40e6
  let hm = mag(v(outp) - v(outn))
  let dh = deriv(hm)
  let fpk = -1
  meas ac fpk when dh=0 cross=1

  * a code with no peak leaves its figure out, so the run fails
  if fpk > 0
    let f = fpk/1e6
    echo f0_code{$c}_mhz = $&f
    if $last > 0
      let step = 100*($last - f)/$last
      if abs(step) > worst
        let worst = abs(step)
      end
    end
    set last = "$&f"
  end
  let cnext = $c + 1
  set c = "$&cnext"
end
echo worst_step_pct = $&worst
.endc
.end
