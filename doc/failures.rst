Design failures
===============

Each entry gives what failed in a first cut, its cause and the fix. Figures come from the scratch ring free-run deck run with ``signoff sim`` at the corner named, on the schematic.

Ring frequency spread with a symmetric load
-------------------------------------------

With vbp taken from the replica node (the symmetric load), the ring ran at 23, 50 and 85 MHz at code 16 at ss_cold, tt and ff_hot. The swing is then set by the load threshold, which moves the frequency far beyond the plus and minus 30 percent trim range. The replica amplifier now holds the replica node at full current 0.4 V below vdd, a drop made by a 10 uA copy in a poly resistor, so the frequency goes as Iss over that drop.

Trim switches starved at ss_cold
--------------------------------

The 1 um trim switches, with their sources on vbn, kept about 0.15 V of overdrive at ss_cold and passed 22 uA instead of 38 uA at code 16. They are 4 um wide now.

Ring stopped at low codes
-------------------------

With a fixed 20 uA injection and dummy current, the ring did not oscillate at code 0 at ss_cold and ff_hot, because the dummy current takes load conductance without adding gain. The injection tails now sit on vbn at half a delay-cell tail, so Iinj follows Iss at every code and the lock range stays a fixed fraction of the free-running frequency. The run after the fix oscillated at codes 0, 16 and 31 at all three corners (28, 47 and 66 MHz at tt, 33, 49 and 62 MHz at ss_cold, 44, 57 and 75 MHz at ff_hot).
