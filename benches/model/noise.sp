cairn-shaper model block run: input-referred noise current density at three detector capacitances
.include benches/fixture.spice

* shot noise of the 5 nA leakage, as in the noise bench
rshot IN SHOT_AC {2 * 1.380649e-23 * 300.15 / (1.602176634e-19 * 5n)} tc1={1 / 300.15}
cshot SHOT_AC 0 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let capacitances = vector(3)
let capacitances[0] = 7e-12
let capacitances[1] = 14e-12
let capacitances[2] = 21e-12
foreach index 1 2 3
  let capacitance = capacitances[$index - 1]
  alter cdetector = $&capacitance
  noise v(shout) icharge dec 20 100 100meg 1
  setplot noise1
  wrdata noise_{$index}.txt inoise_spectrum onoise_spectrum
  print capacitance > noise_{$index}.val
  setplot const
  destroy all
end
.endc
.end
