Design notes
============

Each entry is a failure met while designing a block, with its cause and the
fix. Figures name the testbench and corner that gave them.

IF amplifier
------------

Pair in triode
   The first pair (80 um by 0.5 um, 190 ohm degeneration) gave 0.2 dB of gain
   and 1.4 dB of compression (sim/ifamp/ifamp_gain.sp, tt). The longer channel
   lowers the threshold, so the pair's gate-source voltage fell to 0.49 V and
   its drain-source voltage to 0.18 V with the gates near the supply. The pair
   now uses L = 0.13 um, where the threshold is highest.

Too little gain
   With 110 to 190 ohm of degeneration the gain was 2 to 4 dB, because
   1/gm + Rs was large at 0.5 mA per side and the output conductance at a low
   drain voltage loaded the output. The degeneration is now 50 ohm and the pair
   180 um per side, which gives 5.8 dB at tt.

Tail reference overdrive
   A 2 um by 1 um reference had 0.32 V of saturation voltage, because the
   threshold at L = 1 um is only 0.25 V. The reference is now 4 um wide and
   the tail 80 um, which gives 0.20 V at ss_cold.

Offset from the length error
   One 180 um instance per side gave 16.7 mV of three-sigma output offset over
   40 mismatch seeds at tt. The kit draws one length error for each instance,
   which does not shrink with width and dominates at minimum length. Each side
   is now nine repeated instances, which gives 8 to 9 mV over two sets of 60
   seeds.

Compression at 200 mV
   The amplifier compresses 1.1 dB at 200 mV peak differential input at tt
   (0.2 dB at 100 mV). At the crest of such a swing the pair's drain reaches
   its saturation voltage, and a smaller load drop that would avoid it leaves
   too little current for the output swing. Sweeps of width, length,
   degeneration, load and tail current did not move it below 1 dB. The
   channel's compression row is judged on the whole channel, where the input
   to this amplifier at -22 dBm is set by the core's gain.
