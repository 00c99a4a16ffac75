# p-well amplifier: degenerated reverse limiter engaged far beyond its edge

**Failure.** First cut of sw_amp_pw's reverse limiter (pMOS pair with 16 kOhm source
resistors, equal widths, 10 uA tail; its reference-side current mirrored x12 as the sink,
20 uA pull-up floor): in the DC transfer (scratch deck pw/dc_pw_tt.sp, tt, 27 C, VTN0
swept beyond the range) VPW ran on to -0.739 V, past the -0.53 V edge.

**Cause.** The edge balances where the sink equals the floor, i.e. where the reference
side carries 1/6 of the tail. With I*Rs = 0.16 V of degeneration the pair needs about
0.3 V of input to steer that far: at VPW = -0.739 V it was still 75/25.

**Fix.** No degeneration on the reverse pair, and a 5:1 width ratio (SENSE side 100 um,
reference side 20 um), so that at SENSE = VREFR the reference side carries exactly 1/6.
Engaged transconductance stays low (about 0.5 mS, off balance). Reverse edge now -0.520 V
(tt, 27 C), flat to within 1 mV for the reference pushed 0.3 V beyond.
