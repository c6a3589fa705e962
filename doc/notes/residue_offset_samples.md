# First residue offset over 0.5 mV sigma

The offset bench gave 0.528 mV sigma of the first residue (r1, at the end of A1 with a zero input) over the 30 fixed-seed mismatch samples at tt, against the 0.5 mV row. The held input at the end of H0 shows 0.264 mV sigma, so the error is already there after offset storage and A1 doubles it. The stored OTA offset itself is 1.08 mV sigma, within its 1.5 mV budget, and the OTA gain of about 73 dB leaves only 0.2 uV of it.

The remaining error is most likely the mismatch of the charge that S1 and the bottom-plate switches inject when they open, which offset storage cannot remove. This is the first attempt; the row stays in signoff/pending until the switches are resized or compensated.

S1, the Cs top-plate switches and the hold switches at vcm are now NMOS only, with half-width dummies on the summing-node or Cs side, and S1 is 4 um wide. Over the same 30 samples the first residue offset is 0.25 mV sigma in the clean-clone CI run of bda0e40, with the OTA offset at 1.11 mV sigma and 0.10 mV after H0 in an earlier 30-sample run on the schematic.
