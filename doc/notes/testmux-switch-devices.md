# Test mux switch devices

**Seen.** A transmission gate of standard-Vt devices had about 1.5 Mohm um of on-resistance at ss_cold, mid-rail, far above the 10 kohm budget of the OTA-to-dummy switch. The first low-Vt pfets at L=0.35 then leaked 0.25 uA/um at ff_hot with VGS = 0.

**Cause.** At 1.62 V and -40 C neither standard-Vt device conducts near 0.9 V. A short low-Vt pfet is far into subthreshold conduction at 125 C on the fast corner.

**Fix.** Every signal switch uses nfet_01v8_lvt at L=0.5 (lower threshold than L=0.15 at ss_cold) and pfet_01v8_lvt. The loop and pin pfets use L=0.5 to cut leakage, and the pin switch was widened to keep its resistance.
