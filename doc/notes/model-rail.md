# Model slope at the high codes

The first model held the trim array at the channel's `vr` with an ideal source. Its pad-current slope agreed with the transistors within 0.2 nS at code 0 but missed by 0.8 nS at code 15 at tt (-1.84 nS against -1.05 nS), so the model's own trim chose code 2 where the transistors chose 5. The flat row error was still 0.015 to 0.019 pp at codes 5 and 8.

The cause is the replica rail. In the channel `vr` rises by 1.5 mV across the pad sweep at code 15, because the array draws less current from it as `sense` rises. The rail's source resistance is about 156 kohm, and the array's conductance from `vr` (134 nS at code 0, 244 nS at code 15) gives back 2 to 4% of the error current.

The model now carries both. The FVF block bench passes a current from `vr` into `in`, as the array does, and reads the rail's resistance. The array bench steps `vr` at every code. The error term is divided by 1 + g_vr R_vr. After the change the slopes agree within 0.2 nS at code 15, the model's own choice is code 4 or 6 against the transistors' 5 or 6, and the flat row error is 0.002 to 0.004 pp at the three corners.
