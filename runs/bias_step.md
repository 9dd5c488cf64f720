# Bias loop: closed-loop VREF step against the open-loop phase margin

Hand runs of benches/bias_step.sp (closed loop, VREF stepped by 10 mV through its 1 kohm) and
benches/bias_loop.sp (loop broken at the OTA's FSADJ-sense gate), plain ngspice with the corner
headers, first-cut bias cells. "Implied" is the phase margin of a second-order loop with that
overshoot. The halved-compensation runs use a copy of dac_gbias without two of its four MIM
capacitors (9.6 to 4.8 pF).

| case | overshoot | implied margin | pm_deg |
|---|---|---|---|
| ff, 1.32 V, -40 C | 3.32 % | 66.9 deg | 65.5 deg |
| ff, 1.32 V, -40 C, half compensation | 11.9 % | 56.5 deg | 56.5 deg |
| tt | 0.0001 % | 76 deg or more | 77.5 deg |
| tt, half compensation | 0.011 % | 74.9 deg | 72.2 deg |

CPU time: bias_step 20 to 22 s a run, bias_loop under 1 s.
