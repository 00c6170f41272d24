# Model peak at full scale

The first model was the small-signal chain alone, fitted to the channel's AC run at idle with 5 nA. It matched the 15 fC pulse within 0.04% at tt, but the 150 fC peak came out 5.3% low (470.0 against 496.4 mV, tt, extracted core), outside the 2% of model_agreement.

## Cause

The channel's gain grows with amplitude. With 5 nA at tt, the 150 fC peak is 5.0% above ten times the 15 fC peak, and 3.5% at ss. INL hides most of this, because a straight line with an intercept absorbs a smooth gain change and leaves about a tenth of it (0.40% at tt). Two effects add up:

- The front end passes its charge into Y faster at large pulses. With Y held at its operating point by 1 uF (benches/model/frontend.sp), the charge into Y within 200 ns is 6.68 fC per fC at 15 fC and 6.93 at 150 fC, and after 1 us the two are within 0.7%.
- The shaper's small-signal gain rises with its level. With a DC current pushed into Y to raise SHOUT by 0.16, 0.32, 0.48 and 0.63 V, the peak gain of the idle-CSA chain rises by 1.8, 2.9, 3.6 and 4.1% (tt).

## Attempts

1. Small-signal chain only, stages fitted as CSAOUT per detector current, SA per CSAOUT and SHOUT per SA (commit 677369a). The 150 fC peak was 5.3% low at tt.
2. The shaper's stages fitted again at the four raised levels, and the peak found by integrating the small-signal gain at the pulse's own level over its amplitude, which is the Wiener form of a static gain change (commit eb7361b). The peak was 3.2% low at tt. A second version that also took the front end's factor below came out 1.0% high at tt and 2.0% high at ss, so the two effects do not simply multiply.
3. The shaper driven by the front end's held-Y current at each charge as a current source with 2.5 pF beside it, and its peak per charge against 15 fC taken as the shaper's own large-signal factor (a scratch deck, not committed). The shaper alone then gains 4.2% at 150 fC, and the model came out 3.0% high at tt. Together with attempt 2 this shows that the shaper's large-signal gain, measured apart from the network, is mostly cancelled in the channel, where Y moves with the network's current.
4. The front end's factor alone, from the held-Y runs, with the shaper at its idle transfers, taken. Normalised to the 15 fC run it left the 15 fC peak with 5 nA 0.5% low, because the front end is already 0.4 to 0.5% above its small-signal gain at 15 fC. A quadratic in charge through the 15, 50, 100 and 150 fC gains now gives the factor against its own intercept. With the block run taken on to 200 and 250 fC, the 150 fC peak is 0.64% low at tt, 0.48% high at ss and 1.27% low at ff, and the 15 fC peak with 5 nA within 0.06% (model bench in the CI sign-off of 35a6180, extracted core).

A first-order correction for the saturation of Mf and the Mpz units was also tried on the AC transfers of IN, OUT and Y with the units' current law (scratch runs). It moved the 150 fC peak by 1% further down, away from the transistors, and is not in the model.

## Fix

The model takes the small-signal chain at idle times the front end's large-signal factor from the held-Y block run. The shaper's level terms stay out. The margin is thinnest at ff (1.27% against 2%). A model of the shaper's large-signal behaviour that holds with the network at its input, such as the OTAs' output current against their transconductance, would be the next step if the margin runs out.
