specring design review: cases of the second review
=====================================================

The second review of the plan read the plan and the specification side by side;
nothing was simulated in it. Each case below held for the plan. What the
project did about it, and how the case is kept as a check, follows each one.
The first review's findings (R1 to R13) are kept in the review table of the
README.

Case 1: the calibration_time baseline is taken before vout has settled
----------------------------------------------------------------------

The plan defined the settled baseline of calibration_time as the mean of vout
from 1.0 to 1.5 ms after done. The readout's feedback node vfb2 floats on
capacitors and its gates leak; the adaptive element carries that leakage with
an offset of up to 10 mV and a time constant of at least 0.2 s. Half a
millisecond after done only a few hundredths of that drift have happened, so
the plan's "settled" mean still sits where vout was at done, and the row would
pass with vout up to 10 mV (or a release error multiplied by the readout's
gain) away from where it ends.

Fix: the channel bench takes the settled baseline from an operating point of
the analog core at the final trim code, with every adaptive element conducting
and the photodiodes at the background: that is where vout ends once adaptation
is over, gate leakage included (benches/channel_op.sp, run by
benches/channel.py). cal_time_ms is the first time after en at which done = 1
and vout stays within 5 mV of that operating point until the stimulus; a run in
which it never does prints a figure past the limit. The project row
settle_error keeps vout at done within 5 mV of the same operating point.

Case 2: the single-sector peak is not tied to the extracted array
-----------------------------------------------------------------

The specification sets the 60 mV single-sector limit with the extracted array,
and says the extracted netlist goes back into the channel bench. The plan's
channel bench is built from the schematics under spice/ alone, so wiring load
and coupling on vavg and isum in the drawn array would never reach the binding
row's figure.

Fix: the channel bench behind single_sector_peak is to simulate the extracted
fa_ab_array netlist, with its parasitics and the schematic's port order, in
place of the schematic array (signoff does this once fa_ab_array has its
layout key). The array is not drawn yet: until its extracted netlist exists the
channel runs the schematic array, and signoff/pending carries the drawn array
and its extraction as not built, so that no figure of the schematic array
stands for the extracted one.
