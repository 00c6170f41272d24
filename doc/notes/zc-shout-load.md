# Timing path: its load and its switching on SHOUT

With the first timing comparator on SHOUT (a 5 pF copy on 19 kOhm, decision stage switched
hard by HIT), the 150 fC pulse peaked 232.5 ns after the charge at tt against the 190 to
210 ns of the peaking row, and undershoot after 150 fC rose from 0.45 to 0.96% at ss (pulse
bench, extracted core).

Two causes were found with `signoff sim signoff/channel.toml pulse` on scratch copies:

- The copy loads stage B. With C_l cut to 0.05 pF the peak came at 207 ns. A 1 pF copy on
  93 kOhm gives 212.8 ns, and a 0.5 pF copy on 186 kOhm 210.4 ns, since the preamplifier's own
  gate stays on SHOUT. The copy is now 1 pF on 93 kOhm, and stage B's output capacitor went
  from 1.8 to 1.2 pF, which gives 208.0 ns at tt. ENC at ff is 1135 e with it.
- The stages switched on by HIT kicked SHOUT about 3 mV down when HIT fell. With them held on,
  undershoot at ss was 0.446%. Their tail switch and the two reset devices now take SLOW_B,
  which a weak pull-up raises over a few hundred ns, while the wide pull-down keeps the
  switch-on fast. Undershoot is 0.42% at tt and 0.48% at ss again.

The switch-on kicks SHOUT too. At ss the 15 fC pulse peaks at 50.22 mV, 220 ns after the
charge, against 48.26 mV and 209 ns with the switched stages held on (pulse_small on scratch
copies of fd18fba). That is 4% of a small pulse and 0.4% of full scale, inside the INL row, but
the model, which has no such kick, then misses its 15 fC row at ss by 2.56% against 2%. Slowing
the switch-on would spread the same charge over a time still far shorter than the shaping, and
must settle before a 15 fC crossing. The levers left are isolating the decision stage's gates
from the preamplifier's loads (a cascode or a buffer) or keeping more standby current in the
tails, and neither has been tried yet.
