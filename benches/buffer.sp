Altank buffer bench: swing at the divider input, supply current and input capacitance
.include $ROOT/benches/divider_load.spice

.param vdd=1.2 amp=0.55

vdd vdd 0 {vdd}
vbuffer vddbuf 0 {vdd}

* tank drive around the centre tap, through about the tank's own impedance
vtankp srcp 0 dc {vdd} ac 0.5 sin({vdd} {amp/2} 2.44g 10n)
vtankn srcn 0 dc {vdd} ac 0.5 180 sin({vdd} {-amp/2} 2.44g 10n)
rtankp srcp inp 50
rtankn srcn inn 50

* bias line from 50 uA into one mirror unit, off for the first 10 ns
ibias vdd vbt dc 50u pwl(0 0 10n 0 10.5n 50u)
xdiode vbt vbt diode_foot 0 sg13_lv_nmos w=4u l=1u ng=1 $ one mirror unit, as in the bias cell
xdiode_foot diode_foot en 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 $ one unit of the tail foot switch, as in the bias cell

ven en_src 0 pwl(0 0 10n 0 10.1n {vdd})
ren en_src en 1k
xdut inp inn outp outn vbt en vddbuf 0 altank_buffer
xload outp outn vdd 0 altank_divider_load

.options method=gear reltol=1e-4
.save v(inp) v(outp) v(outn) i(vtankp) i(vbuffer)

.control
set num_threads=1

ac lin 1 2.44e9 2.44e9
let cin = 1e15*imag(-i(vtankp)/v(inp))/(2*pi*2.44e9)
echo "cin_ff = $&cin"

* input swings: typical, weakest corner, and a full 1.0 V tank swing
set levels = ( 0.55 0.4 1.0 )
set names = ( div_swing_mv div_swing_weak_mv div_swing_wide_mv )
foreach index 1 2 3
  alterparam amp = $levels[$index]
  reset
  tran 2p 57n

  * a failed measure keeps its old value, so each starts from a mark that is never printed
  let vdiff = v(outp) - v(outn)
  let vmax = 0
  let vmin = 0
  meas tran vmax max vdiff from=40n to=56.393n > /dev/null
  meas tran vmin min vdiff from=40n to=56.393n > /dev/null
  let complete = time[length(time) - 1] > 56.9e-9
  if complete & (vmax > 0) & (vmin < 0)
    let swing = 500*(vmax - vmin)
    echo "$names[$index] = $&swing"
  end

  if complete & ($index = 1)
    let ion = 0
    let ioff = 0
    meas tran ion avg i(vbuffer) from=40n to=56.393n > /dev/null
    meas tran ioff avg i(vbuffer) from=2n to=10n > /dev/null
    if ion < 0
      let idd = -1e3*ion
      echo "idd_ma = $&idd"
    end
    if ioff < 0
      let ipd = -1e6*ioff
      echo "ipd_ua = $&ipd"
    end

    * large-signal input capacitance, from the fundamentals of current and voltage
    let phase = 2*pi*2.44e9*time
    let iin = -i(vtankp)
    let vic = v(inp)*cos(phase)
    let vis = v(inp)*sin(phase)
    let iic = iin*cos(phase)
    let iis = iin*sin(phase)
    let vcos = 0
    let vsin = 0
    let icos = 0
    let isin = 0
    meas tran vcos integ vic from=40n to=56.393n > /dev/null
    meas tran vsin integ vis from=40n to=56.393n > /dev/null
    meas tran icos integ iic from=40n to=56.393n > /dev/null
    meas tran isin integ iis from=40n to=56.393n > /dev/null
    if (vcos^2 + vsin^2) > 0
      let cin_large = 1e15*(icos*vsin - isin*vcos)/(vcos^2 + vsin^2)/(2*pi*2.44e9)
      echo "cin_large_ff = $&cin_large"
    end
  end
end
.endc

.end
