# 15 fC model row after the larger Cpz

The model_small_agreement row compares the model's 15 fC peak without leakage with the
channel's own. It gave 1.51% at tt and 2.56% at ss in the sign-off of 2d9f734, where ss
already missed because the timing path's switched stages kick SHOUT when HIT rises
(zc-shout-load.md).

With the Cpz units 7.7% larger than Cf, which mends core_residual at ff
(core-residual-fast-low-supply.md), the row gave 2.22% at tt (`signoff sim
signoff/channel.toml model --corner tt --samples 0` on 9037427). With rbias's string
current doubled and the longer power-on hold of the timing path on top, the sign-off of a
clean clone of 68dfad8 gave 2.44% at tt, 2.94% at ss and 0.61% at ff, the model low in
each case. The transistors' 15 fC peak at tt is 49.0 mV in that model bench, and the
pulse_small bench gave 47.46 mV at tt before the Cpz change (`signoff sim
signoff/channel.toml pulse_small --corner tt --samples 0` on f296b47), while the 150 fC
row (model_agreement) stayed within 0.33 to 0.95%.

So the larger Cpz lifted the small pulse more than the model's small-signal block runs
predict. The likely place is the pole-zero tail near the peak, which the model takes from
the replica block run with the CSA's loop gain at small signal, but this has not been
run apart yet. The row stays listed in signoff/pending.
