# Power-up of the whole macro: bench built, run not made

benches/powerup.sp puts the whole macro behind its package (benches/dac_package.inc) and ramps every
board supply, the reference and the clock driver's supply from 0 to their final value in 1 us, with
the clock running and no .ic. The datapath leaves reset into code 1023 and holds it. meas/powerup.py
gives the time from the supplies at 90 % (0.9 us) to the start of the first clock period from which
the output stays within 0.5 LSB of its steady waveform at the same clock phase, and fails unless the
output has stayed there over the last 0.5 us of the record (tests/test_powerup.py).

## Cost

The record must hold the bias chain's start-up (the startup bench gives 2.8 to 4.0 us at tt and up to
7.2 us at ss with the array lumped, runs/signoff_ci.md) and 0.5 us of settled output, so it is 10 us
long. A whole-DAC run at full supply costs about 4 CPU s a simulated ns at tt: the glitch bench's
76 ns took 328 s and the sine's 296 ns 1,600 s on commit 8c9e077 (runs/package_corners.md). The
power-up run would then take about 11 hours at one corner.

A 60 ns trial of the deck at tt on the merged tree (supplies still under 7 % of their final value)
took 61 s of CPU and its measure failed as it must: "too few whole clock periods in the record".

    cp -r . /tmp/pucost; sed -i 's/^tran 50p 10u/tran 50p 60n/' benches/powerup.sp
    signoff sim signoff/dac.toml powerup --corner tt

Verdict: not run; the power-up time of the whole macro is not known. It stays in signoff/pending
(powerup).
