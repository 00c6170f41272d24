# Crossing walk from the comparator's input capacitance

With R_l at 98 kOhm and C_l at 0.6 pF, the crossing of SHOUT less its copy walked 7.0 ns from 50 to 150 fC at tt, against 2.6 ns for an ideal 100 ns copy of the same SHOUT (timing bench with the comparator's decision stage held off, schematic zc, extracted core). The 480 um2 input devices put about 0.4 pF on COPY, and that capacitance changes as the pair steers: a full-scale pulse turns the copy side fully on and the SHOUT side off, so the copy's time constant, and with it the crossing, depends on the amplitude. Raising C_l to 2 pF (R_l 45 kOhm) brought the crossing walk to 4.8 ns, and 3 pF (R_l 31 kOhm) to 3.1 ns with the full comparator (`signoff sim signoff/channel.toml timing --corner tt --samples 0`). The larger C_l costs 1500 um2 of MIM and loads stage B with 31 kOhm in series with 3 pF, which left its phase margin at 64.1 degrees at ff.
