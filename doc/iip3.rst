Two-tone intercept
==================

The stretch row asks for an IIP3 of at least -12 dBm at the typical corner,
with tones at 5.25 and 5.26 GHz. ``make iip3`` runs benches/iip3.sp on the
schematic at tt: two tones of -30 dBm available power each from a 50 ohm
source, LO at 2.6 GHz and 0 dBm, and a DFT of the IF over a 100 ns window
after 20 ns, which holds whole periods of both IF tones (50 and 60 MHz) and
both third-order products (40 and 70 MHz). The intercept is taken from the
larger of the two products.

=======================================  ==========  ======  =============
Run                                      IIP3        Corner  Netlist
=======================================  ==========  ======  =============
make iip3 (signoff sim, --schematic)     -6.21 dBm   tt      schematic
signoff run signoff/figlo.toml, iip3     -6.32 dBm   tt      extracted core
=======================================  ==========  ======  =============

Before the tank was retuned for the drawn core (3.5 to 2.15 nH, which
lowered the gain by about 3 dB), the same bench gave -7.75 dBm on the
schematic. Before the damping resistor across the tank was added it gave
-10.3 dBm, and -7.6 dBm before the LO splitter was changed.
