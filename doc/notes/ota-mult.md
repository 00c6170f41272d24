# Branch currents set by width, not mult=

The first OTA drew 15 uA from VDD instead of the 30 uA it was drawn for (ota_ol.cir, schematic simulation at tt, stage A sizing). Its tail and output sources were written as mult=4 and mult=6 copies of one PMOS unit, and in these model files mult only divides the mismatch sigma and leaves the drain current of a single device. The ota now sets every branch by width from the subckt parameters (1.6 um per uA for the PMOS sources, W/L of 0.2 per uA for the NMOS devices), so itail and iout are plain microamps and the drawn current matches within 10 % (74 uA measured for 72.5 uA drawn, both shaper stages and the VBL buffer at tt).
