cairn-shaper leakage: SHOUT baseline with 5 nA against none
.include benches/fixture.spice
.param q=0 leak=0
.param t_step=20u
.csparam t_step={t_step}
ileak_step IN 0 pwl(0 0 {t_step} 0 {t_step + 100n} 5n)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(shout)
tran 20n 70u
wrdata leakage.txt v(shout)
let window = 5u
print t_step > stimulus.txt
print window >> stimulus.txt
.endc
.end
