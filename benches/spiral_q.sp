Altank spiral bench: Q, inductance and self-resonance of one tank half

* centre tap and substrate at ac ground, 1 A into the tank side
xmain amain 0 0 altank_spiral
xlow alow 0 0 altank_spiral_q53
imain 0 amain dc 0 ac 1
ilow 0 alow dc 0 ac 1

.control
set num_threads=1

ac lin 1 2.44e9 2.44e9
let q_main = imag(v(amain))/real(v(amain))
let q_low = imag(v(alow))/real(v(alow))
let l_main = 1e9*imag(v(amain))/(2*pi*2.44e9)
echo "q_spiral = $&q_main"
echo "q_spiral_q53 = $&q_low"
echo "l_nh = $&l_main"

* a failed measure keeps its old value, so start from a mark below the sweep
ac dec 2000 1e9 100e9
let z_main = imag(v(amain))
let srf_hz = 0
meas ac srf_hz when z_main=0 cross=1 > /dev/null
if srf_hz > 1e9
  let srf_ghz = srf_hz/1e9
  echo "srf_ghz = $&srf_ghz"
end
.endc

.end
