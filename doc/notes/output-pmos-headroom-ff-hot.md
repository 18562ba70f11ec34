# Output PMOS headroom at ff_hot

**Seen.** The first OTA used a low-Vt output PMOS (pfet_01v8_lvt 1000/1). At ff_hot (1.98 V, 125 C) its quiescent VSG was only 0.12 V to 0.14 V, because the device's threshold falls to about 0.155 V there (0.67 V at ss_cold). The folded source and PMOS cascode between vdd and gate_p then ran in triode. The DC loop gain fell to 28 to 58 dB, RE moved 14.4 mV between the 5 Mohm and the 6 kohm cell, and start-up never finished. This was found in the design runs of the OTA at ff_hot.

**Cause.** The output PMOS must source 150 uA saturated with 0.14 V across it at ss_hot, which fixes its width near 1000 um. At quiescent current that width leaves a VSG of about 0.12 V at ff_hot, and no width serves both corners with a low-Vt device.

**Fix.** The output PMOS is a standard-Vt pfet_01v8 1000/0.2, with the same device in its replica. Its quiescent VSG is 0.37 V at ff_hot and 0.88 V at ss_cold. The class-AB control PMOS became pfet_01v8_lvt 40/0.5, so that classab_p still sits 0.18 V above vss at ss_cold. This is a change from the plan, which asked for a low-Vt output stage, and it is entered in the design review table.
