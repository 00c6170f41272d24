cairn-shaper linearity: shaped peak from 15 to 150 fC in ten runs
.include benches/fixture.spice
.param q=15f t_charge=2u leak=0
.csparam t_charge={t_charge}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(shout)
let runs = 10
print t_charge > stimulus.txt
print runs >> stimulus.txt
foreach index 1 2 3 4 5 6 7 8 9 10
  let charge = 15e-15 * $index
  alterparam q = $&charge
  reset
  tran 10n 3.5u
  wrdata linearity_{$index}.txt v(shout)
  print charge > linearity_{$index}.val
end
.endc
.end
