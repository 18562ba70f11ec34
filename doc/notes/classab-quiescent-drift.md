# Class-AB quiescent current drift

**Seen.** After the control PMOS moved to L=0.5, the output quiescent current fell to 0.6 times its typical value at ss_cold and rose to 1.8 times at ff_hot, and the phase margin at ss_cold, code 128, dropped to 53 degrees.

**Cause.** The control PMOS sits between gate_p and gate_n, 0.25 V apart at ss_cold and 1.2 V at ff_hot, while the plain diode replica in the bias block only saw its own VSG. At L=0.5 the drain-induced threshold shift made the two disagree.

**Fix.** The bias block now copies the whole PMOS side of the output stage (output device, control device and a gate_n diode) and closes a sensing loop around it, so that the replica sees the same drain voltages. The loop needs no capacitor.
