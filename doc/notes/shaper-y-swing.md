# Y moves about 40 mV at full scale

Y is not held within a few mV. At 150 fC it moves 42 mV at tt, 38 mV at sf/0C/1.62V and 48 mV at ff (bench_tran.cir, schematic simulation, ideal 100 ns CSA current into Y). The error is the SA slope divided by stage A's loop gain: SA falls about 0.18 V within 100 ns, and with a 6 MHz loop crossover the loop gain at the signal frequencies is only about 5. Holding Y to 5 mV would need roughly eight times the loop bandwidth, which the 25 uA of stage A cannot give with 2.4 pF of Cpz and 1.6 pF of pair capacitance on Y. The swing scales nearly linearly with charge (4.6 mV at 15 fC), and the shaped peak stays linear to 0.06 %. Its effect on the Mpz resistors and the pole-zero cancellation has to be checked with the real core.
