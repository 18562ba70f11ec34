# Phase margin at ss, -40 C, low C

**Seen.** In the first crossing runs (`signoff sim` of the stability deck outside CI) the loop's phase margin at code 128 into the 5 Mohm cell was 50.6 degrees on the schematic and 51.0 degrees with the OTA extracted, at ss, 1.62 V, -40 C with low R and C, against 55 degrees. The same case gave 56.3 degrees at the CI corner ss_cold, which has high R and C, and 56.2 degrees at ff, 1.98 V, -40 C.

**Cause.** The MIM capacitance is 11% low at the low C corner and 11% high at the high one, so the Miller capacitors alone move the unity-gain frequency by 25% between the two cold corners. Cold is also where the input pairs' gm/ID is highest, and at code 128 both pairs conduct. The output pole, set by gm_out and the 432 pF of the cell, does not follow, so the unity-gain frequency of 198 kHz came too close to it.

**Fix.** Each Miller capacitor grew from four units of 33 x 33 um to four of 38 x 38 um (8.7 pF to 11.6 pF). In design runs of that one case on the extracted OTA, units of 36, 37 and 38 um gave 55.4, 56.6 and 58.1 degrees, and the crossing runs (Corner crossings) then found 58.5 degrees there, the worst of all nine cases, on the extracted OTA. The OTA grew from 34,693 um2 to 39,299 um2. The unity-gain frequency falls by the same 25% at every corner, which costs settling time. In the full CI run of commit a3bfa37 the worst 16-LSB step took 7.95 us at ss_hot, against 5.2 us before and a limit of 10 us.
