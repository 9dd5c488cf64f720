# Glitch at tt with the kit's pre-layout gate overlap on the extracted array

Magic's netlist of the array sets pre_layout=0 on every device, the kit's convention for extracted
netlists, which leaves out part of the gate overlap. A copy of commit 1e4db6b with every
pre_layout=0 of build/merged/dac_array.spice changed to 1 (418 devices), behind the package:

    sed -i 's/pre_layout=0/pre_layout=1/g' build/merged/dac_array.spice
    signoff sim signoff/dac.toml glitch --corner tt

| netlist | glitch_pvs | reverse | peak_mv | energy_pvs | record |
|---|---|---|---|---|---|
| pre_layout=0 (as signed off) | 0.1466 | 0.1326 | 1.53 | 0.198 | runs/signoff_ci.md, commit 3addf4e |
| pre_layout=1 | 0.1269 | 0.1129 | 1.26 | 0.185 | this copy, 313 s CPU |

Verdict: with the fuller overlap the glitch is lower, so the convention does not flatter the glitch.
