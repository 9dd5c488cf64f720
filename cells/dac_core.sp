* dac_core: clock driver, local bias, 67 cell registers and the current-cell array
.subckt dac_core VDD VSS VDDS VSSS VSW CLK IBL0 IBL1 IOUTP IOUTN CKD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42
+ T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 B0 B1 B2 B3

* clock and bias
XCLK VDDS VSSS CLK CK CKB CKD dac_clkdrv
XLBIAS VDD VSS IBL0 IBL1 VBP VBC dac_lbias

* cell registers on their own supply, GPk = QB and GNk = Q so a 1 steers the cell to IOUTP
XREG0 VDDS VSSS VSW CK CKB T0 GN0 GP0 dac_latch
XREG1 VDDS VSSS VSW CK CKB T1 GN1 GP1 dac_latch
XREG2 VDDS VSSS VSW CK CKB T2 GN2 GP2 dac_latch
XREG3 VDDS VSSS VSW CK CKB T3 GN3 GP3 dac_latch
XREG4 VDDS VSSS VSW CK CKB T4 GN4 GP4 dac_latch
XREG5 VDDS VSSS VSW CK CKB T5 GN5 GP5 dac_latch
XREG6 VDDS VSSS VSW CK CKB T6 GN6 GP6 dac_latch
XREG7 VDDS VSSS VSW CK CKB T7 GN7 GP7 dac_latch
XREG8 VDDS VSSS VSW CK CKB T8 GN8 GP8 dac_latch
XREG9 VDDS VSSS VSW CK CKB T9 GN9 GP9 dac_latch
XREG10 VDDS VSSS VSW CK CKB T10 GN10 GP10 dac_latch
XREG11 VDDS VSSS VSW CK CKB T11 GN11 GP11 dac_latch
XREG12 VDDS VSSS VSW CK CKB T12 GN12 GP12 dac_latch
XREG13 VDDS VSSS VSW CK CKB T13 GN13 GP13 dac_latch
XREG14 VDDS VSSS VSW CK CKB T14 GN14 GP14 dac_latch
XREG15 VDDS VSSS VSW CK CKB T15 GN15 GP15 dac_latch
XREG16 VDDS VSSS VSW CK CKB T16 GN16 GP16 dac_latch
XREG17 VDDS VSSS VSW CK CKB T17 GN17 GP17 dac_latch
XREG18 VDDS VSSS VSW CK CKB T18 GN18 GP18 dac_latch
XREG19 VDDS VSSS VSW CK CKB T19 GN19 GP19 dac_latch
XREG20 VDDS VSSS VSW CK CKB T20 GN20 GP20 dac_latch
XREG21 VDDS VSSS VSW CK CKB T21 GN21 GP21 dac_latch
XREG22 VDDS VSSS VSW CK CKB T22 GN22 GP22 dac_latch
XREG23 VDDS VSSS VSW CK CKB T23 GN23 GP23 dac_latch
XREG24 VDDS VSSS VSW CK CKB T24 GN24 GP24 dac_latch
XREG25 VDDS VSSS VSW CK CKB T25 GN25 GP25 dac_latch
XREG26 VDDS VSSS VSW CK CKB T26 GN26 GP26 dac_latch
XREG27 VDDS VSSS VSW CK CKB T27 GN27 GP27 dac_latch
XREG28 VDDS VSSS VSW CK CKB T28 GN28 GP28 dac_latch
XREG29 VDDS VSSS VSW CK CKB T29 GN29 GP29 dac_latch
XREG30 VDDS VSSS VSW CK CKB T30 GN30 GP30 dac_latch
XREG31 VDDS VSSS VSW CK CKB T31 GN31 GP31 dac_latch
XREG32 VDDS VSSS VSW CK CKB T32 GN32 GP32 dac_latch
XREG33 VDDS VSSS VSW CK CKB T33 GN33 GP33 dac_latch
XREG34 VDDS VSSS VSW CK CKB T34 GN34 GP34 dac_latch
XREG35 VDDS VSSS VSW CK CKB T35 GN35 GP35 dac_latch
XREG36 VDDS VSSS VSW CK CKB T36 GN36 GP36 dac_latch
XREG37 VDDS VSSS VSW CK CKB T37 GN37 GP37 dac_latch
XREG38 VDDS VSSS VSW CK CKB T38 GN38 GP38 dac_latch
XREG39 VDDS VSSS VSW CK CKB T39 GN39 GP39 dac_latch
XREG40 VDDS VSSS VSW CK CKB T40 GN40 GP40 dac_latch
XREG41 VDDS VSSS VSW CK CKB T41 GN41 GP41 dac_latch
XREG42 VDDS VSSS VSW CK CKB T42 GN42 GP42 dac_latch
XREG43 VDDS VSSS VSW CK CKB T43 GN43 GP43 dac_latch
XREG44 VDDS VSSS VSW CK CKB T44 GN44 GP44 dac_latch
XREG45 VDDS VSSS VSW CK CKB T45 GN45 GP45 dac_latch
XREG46 VDDS VSSS VSW CK CKB T46 GN46 GP46 dac_latch
XREG47 VDDS VSSS VSW CK CKB T47 GN47 GP47 dac_latch
XREG48 VDDS VSSS VSW CK CKB T48 GN48 GP48 dac_latch
XREG49 VDDS VSSS VSW CK CKB T49 GN49 GP49 dac_latch
XREG50 VDDS VSSS VSW CK CKB T50 GN50 GP50 dac_latch
XREG51 VDDS VSSS VSW CK CKB T51 GN51 GP51 dac_latch
XREG52 VDDS VSSS VSW CK CKB T52 GN52 GP52 dac_latch
XREG53 VDDS VSSS VSW CK CKB T53 GN53 GP53 dac_latch
XREG54 VDDS VSSS VSW CK CKB T54 GN54 GP54 dac_latch
XREG55 VDDS VSSS VSW CK CKB T55 GN55 GP55 dac_latch
XREG56 VDDS VSSS VSW CK CKB T56 GN56 GP56 dac_latch
XREG57 VDDS VSSS VSW CK CKB T57 GN57 GP57 dac_latch
XREG58 VDDS VSSS VSW CK CKB T58 GN58 GP58 dac_latch
XREG59 VDDS VSSS VSW CK CKB T59 GN59 GP59 dac_latch
XREG60 VDDS VSSS VSW CK CKB T60 GN60 GP60 dac_latch
XREG61 VDDS VSSS VSW CK CKB T61 GN61 GP61 dac_latch
XREG62 VDDS VSSS VSW CK CKB T62 GN62 GP62 dac_latch
XREG63 VDDS VSSS VSW CK CKB B0 GN63 GP63 dac_latch
XREG64 VDDS VSSS VSW CK CKB B1 GN64 GP64 dac_latch
XREG65 VDDS VSSS VSW CK CKB B2 GN65 GP65 dac_latch
XREG66 VDDS VSSS VSW CK CKB B3 GN66 GP66 dac_latch

* array
XARRAY VDD VBP VBC IOUTP IOUTN GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17
+ GP18 GP19 GP20 GP21 GP22 GP23 GP24 GP25 GP26 GP27 GP28 GP29 GP30 GP31 GP32 GP33 GP34 GP35 GP36 GP37 GP38
+ GP39 GP40 GP41 GP42 GP43 GP44 GP45 GP46 GP47 GP48 GP49 GP50 GP51 GP52 GP53 GP54 GP55 GP56 GP57 GP58 GP59
+ GP60 GP61 GP62 GP63 GP64 GP65 GP66 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15
+ GN16 GN17 GN18 GN19 GN20 GN21 GN22 GN23 GN24 GN25 GN26 GN27 GN28 GN29 GN30 GN31 GN32 GN33 GN34 GN35 GN36
+ GN37 GN38 GN39 GN40 GN41 GN42 GN43 GN44 GN45 GN46 GN47 GN48 GN49 GN50 GN51 GN52 GN53 GN54 GN55 GN56 GN57
+ GN58 GN59 GN60 GN61 GN62 GN63 GN64 GN65 GN66
+ dac_array

* wire loads: clock lines across 67 registers, bias lines across the array
XCWCK CK VSSS cparasitic c=150f
XCWCKB CKB VSSS cparasitic c=150f
XCWVBP VBP VSS cparasitic c=200f
XCWVBC VBC VSS cparasitic c=200f

* wire loads: data into the registers and register outputs to the switch gates
XCWD0 T0 VSSS cparasitic c=8f
XCWD1 T1 VSSS cparasitic c=8f
XCWD2 T2 VSSS cparasitic c=8f
XCWD3 T3 VSSS cparasitic c=8f
XCWD4 T4 VSSS cparasitic c=8f
XCWD5 T5 VSSS cparasitic c=8f
XCWD6 T6 VSSS cparasitic c=8f
XCWD7 T7 VSSS cparasitic c=8f
XCWD8 T8 VSSS cparasitic c=8f
XCWD9 T9 VSSS cparasitic c=8f
XCWD10 T10 VSSS cparasitic c=8f
XCWD11 T11 VSSS cparasitic c=8f
XCWD12 T12 VSSS cparasitic c=8f
XCWD13 T13 VSSS cparasitic c=8f
XCWD14 T14 VSSS cparasitic c=8f
XCWD15 T15 VSSS cparasitic c=8f
XCWD16 T16 VSSS cparasitic c=8f
XCWD17 T17 VSSS cparasitic c=8f
XCWD18 T18 VSSS cparasitic c=8f
XCWD19 T19 VSSS cparasitic c=8f
XCWD20 T20 VSSS cparasitic c=8f
XCWD21 T21 VSSS cparasitic c=8f
XCWD22 T22 VSSS cparasitic c=8f
XCWD23 T23 VSSS cparasitic c=8f
XCWD24 T24 VSSS cparasitic c=8f
XCWD25 T25 VSSS cparasitic c=8f
XCWD26 T26 VSSS cparasitic c=8f
XCWD27 T27 VSSS cparasitic c=8f
XCWD28 T28 VSSS cparasitic c=8f
XCWD29 T29 VSSS cparasitic c=8f
XCWD30 T30 VSSS cparasitic c=8f
XCWD31 T31 VSSS cparasitic c=8f
XCWD32 T32 VSSS cparasitic c=8f
XCWD33 T33 VSSS cparasitic c=8f
XCWD34 T34 VSSS cparasitic c=8f
XCWD35 T35 VSSS cparasitic c=8f
XCWD36 T36 VSSS cparasitic c=8f
XCWD37 T37 VSSS cparasitic c=8f
XCWD38 T38 VSSS cparasitic c=8f
XCWD39 T39 VSSS cparasitic c=8f
XCWD40 T40 VSSS cparasitic c=8f
XCWD41 T41 VSSS cparasitic c=8f
XCWD42 T42 VSSS cparasitic c=8f
XCWD43 T43 VSSS cparasitic c=8f
XCWD44 T44 VSSS cparasitic c=8f
XCWD45 T45 VSSS cparasitic c=8f
XCWD46 T46 VSSS cparasitic c=8f
XCWD47 T47 VSSS cparasitic c=8f
XCWD48 T48 VSSS cparasitic c=8f
XCWD49 T49 VSSS cparasitic c=8f
XCWD50 T50 VSSS cparasitic c=8f
XCWD51 T51 VSSS cparasitic c=8f
XCWD52 T52 VSSS cparasitic c=8f
XCWD53 T53 VSSS cparasitic c=8f
XCWD54 T54 VSSS cparasitic c=8f
XCWD55 T55 VSSS cparasitic c=8f
XCWD56 T56 VSSS cparasitic c=8f
XCWD57 T57 VSSS cparasitic c=8f
XCWD58 T58 VSSS cparasitic c=8f
XCWD59 T59 VSSS cparasitic c=8f
XCWD60 T60 VSSS cparasitic c=8f
XCWD61 T61 VSSS cparasitic c=8f
XCWD62 T62 VSSS cparasitic c=8f
XCWD63 B0 VSSS cparasitic c=8f
XCWD64 B1 VSSS cparasitic c=8f
XCWD65 B2 VSSS cparasitic c=8f
XCWD66 B3 VSSS cparasitic c=8f
XCWGP0 GP0 VSSS cparasitic c=4f
XCWGN0 GN0 VSSS cparasitic c=4f
XCWGP1 GP1 VSSS cparasitic c=4f
XCWGN1 GN1 VSSS cparasitic c=4f
XCWGP2 GP2 VSSS cparasitic c=4f
XCWGN2 GN2 VSSS cparasitic c=4f
XCWGP3 GP3 VSSS cparasitic c=4f
XCWGN3 GN3 VSSS cparasitic c=4f
XCWGP4 GP4 VSSS cparasitic c=4f
XCWGN4 GN4 VSSS cparasitic c=4f
XCWGP5 GP5 VSSS cparasitic c=4f
XCWGN5 GN5 VSSS cparasitic c=4f
XCWGP6 GP6 VSSS cparasitic c=4f
XCWGN6 GN6 VSSS cparasitic c=4f
XCWGP7 GP7 VSSS cparasitic c=4f
XCWGN7 GN7 VSSS cparasitic c=4f
XCWGP8 GP8 VSSS cparasitic c=4f
XCWGN8 GN8 VSSS cparasitic c=4f
XCWGP9 GP9 VSSS cparasitic c=4f
XCWGN9 GN9 VSSS cparasitic c=4f
XCWGP10 GP10 VSSS cparasitic c=4f
XCWGN10 GN10 VSSS cparasitic c=4f
XCWGP11 GP11 VSSS cparasitic c=4f
XCWGN11 GN11 VSSS cparasitic c=4f
XCWGP12 GP12 VSSS cparasitic c=4f
XCWGN12 GN12 VSSS cparasitic c=4f
XCWGP13 GP13 VSSS cparasitic c=4f
XCWGN13 GN13 VSSS cparasitic c=4f
XCWGP14 GP14 VSSS cparasitic c=4f
XCWGN14 GN14 VSSS cparasitic c=4f
XCWGP15 GP15 VSSS cparasitic c=4f
XCWGN15 GN15 VSSS cparasitic c=4f
XCWGP16 GP16 VSSS cparasitic c=4f
XCWGN16 GN16 VSSS cparasitic c=4f
XCWGP17 GP17 VSSS cparasitic c=4f
XCWGN17 GN17 VSSS cparasitic c=4f
XCWGP18 GP18 VSSS cparasitic c=4f
XCWGN18 GN18 VSSS cparasitic c=4f
XCWGP19 GP19 VSSS cparasitic c=4f
XCWGN19 GN19 VSSS cparasitic c=4f
XCWGP20 GP20 VSSS cparasitic c=4f
XCWGN20 GN20 VSSS cparasitic c=4f
XCWGP21 GP21 VSSS cparasitic c=4f
XCWGN21 GN21 VSSS cparasitic c=4f
XCWGP22 GP22 VSSS cparasitic c=4f
XCWGN22 GN22 VSSS cparasitic c=4f
XCWGP23 GP23 VSSS cparasitic c=4f
XCWGN23 GN23 VSSS cparasitic c=4f
XCWGP24 GP24 VSSS cparasitic c=4f
XCWGN24 GN24 VSSS cparasitic c=4f
XCWGP25 GP25 VSSS cparasitic c=4f
XCWGN25 GN25 VSSS cparasitic c=4f
XCWGP26 GP26 VSSS cparasitic c=4f
XCWGN26 GN26 VSSS cparasitic c=4f
XCWGP27 GP27 VSSS cparasitic c=4f
XCWGN27 GN27 VSSS cparasitic c=4f
XCWGP28 GP28 VSSS cparasitic c=4f
XCWGN28 GN28 VSSS cparasitic c=4f
XCWGP29 GP29 VSSS cparasitic c=4f
XCWGN29 GN29 VSSS cparasitic c=4f
XCWGP30 GP30 VSSS cparasitic c=4f
XCWGN30 GN30 VSSS cparasitic c=4f
XCWGP31 GP31 VSSS cparasitic c=4f
XCWGN31 GN31 VSSS cparasitic c=4f
XCWGP32 GP32 VSSS cparasitic c=4f
XCWGN32 GN32 VSSS cparasitic c=4f
XCWGP33 GP33 VSSS cparasitic c=4f
XCWGN33 GN33 VSSS cparasitic c=4f
XCWGP34 GP34 VSSS cparasitic c=4f
XCWGN34 GN34 VSSS cparasitic c=4f
XCWGP35 GP35 VSSS cparasitic c=4f
XCWGN35 GN35 VSSS cparasitic c=4f
XCWGP36 GP36 VSSS cparasitic c=4f
XCWGN36 GN36 VSSS cparasitic c=4f
XCWGP37 GP37 VSSS cparasitic c=4f
XCWGN37 GN37 VSSS cparasitic c=4f
XCWGP38 GP38 VSSS cparasitic c=4f
XCWGN38 GN38 VSSS cparasitic c=4f
XCWGP39 GP39 VSSS cparasitic c=4f
XCWGN39 GN39 VSSS cparasitic c=4f
XCWGP40 GP40 VSSS cparasitic c=4f
XCWGN40 GN40 VSSS cparasitic c=4f
XCWGP41 GP41 VSSS cparasitic c=4f
XCWGN41 GN41 VSSS cparasitic c=4f
XCWGP42 GP42 VSSS cparasitic c=4f
XCWGN42 GN42 VSSS cparasitic c=4f
XCWGP43 GP43 VSSS cparasitic c=4f
XCWGN43 GN43 VSSS cparasitic c=4f
XCWGP44 GP44 VSSS cparasitic c=4f
XCWGN44 GN44 VSSS cparasitic c=4f
XCWGP45 GP45 VSSS cparasitic c=4f
XCWGN45 GN45 VSSS cparasitic c=4f
XCWGP46 GP46 VSSS cparasitic c=4f
XCWGN46 GN46 VSSS cparasitic c=4f
XCWGP47 GP47 VSSS cparasitic c=4f
XCWGN47 GN47 VSSS cparasitic c=4f
XCWGP48 GP48 VSSS cparasitic c=4f
XCWGN48 GN48 VSSS cparasitic c=4f
XCWGP49 GP49 VSSS cparasitic c=4f
XCWGN49 GN49 VSSS cparasitic c=4f
XCWGP50 GP50 VSSS cparasitic c=4f
XCWGN50 GN50 VSSS cparasitic c=4f
XCWGP51 GP51 VSSS cparasitic c=4f
XCWGN51 GN51 VSSS cparasitic c=4f
XCWGP52 GP52 VSSS cparasitic c=4f
XCWGN52 GN52 VSSS cparasitic c=4f
XCWGP53 GP53 VSSS cparasitic c=4f
XCWGN53 GN53 VSSS cparasitic c=4f
XCWGP54 GP54 VSSS cparasitic c=4f
XCWGN54 GN54 VSSS cparasitic c=4f
XCWGP55 GP55 VSSS cparasitic c=4f
XCWGN55 GN55 VSSS cparasitic c=4f
XCWGP56 GP56 VSSS cparasitic c=4f
XCWGN56 GN56 VSSS cparasitic c=4f
XCWGP57 GP57 VSSS cparasitic c=4f
XCWGN57 GN57 VSSS cparasitic c=4f
XCWGP58 GP58 VSSS cparasitic c=4f
XCWGN58 GN58 VSSS cparasitic c=4f
XCWGP59 GP59 VSSS cparasitic c=4f
XCWGN59 GN59 VSSS cparasitic c=4f
XCWGP60 GP60 VSSS cparasitic c=4f
XCWGN60 GN60 VSSS cparasitic c=4f
XCWGP61 GP61 VSSS cparasitic c=4f
XCWGN61 GN61 VSSS cparasitic c=4f
XCWGP62 GP62 VSSS cparasitic c=4f
XCWGN62 GN62 VSSS cparasitic c=4f
XCWGP63 GP63 VSSS cparasitic c=4f
XCWGN63 GN63 VSSS cparasitic c=4f
XCWGP64 GP64 VSSS cparasitic c=4f
XCWGN64 GN64 VSSS cparasitic c=4f
XCWGP65 GP65 VSSS cparasitic c=4f
XCWGN65 GN65 VSSS cparasitic c=4f
XCWGP66 GP66 VSSS cparasitic c=4f
XCWGN66 GN66 VSSS cparasitic c=4f
.ends dac_core
