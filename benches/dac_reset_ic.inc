* switch gates at the reset code 512 (unary cells 0 to 31 on IOUTP, the rest and the binary cells on
* IOUTN) during the operating point, released when the transient starts. The cell registers are
* bistable while CK is low, and without this the operating point at ff_hot left the switch gates
* balanced half way, every switch off, and the bias chain still recovering 40 ns later (a .nodeset
* did not hold them).
.ic
+ v(xdut.xcore.gp0)=0 v(xdut.xcore.gn0)={vdd}
+ v(xdut.xcore.gp1)=0 v(xdut.xcore.gn1)={vdd}
+ v(xdut.xcore.gp2)=0 v(xdut.xcore.gn2)={vdd}
+ v(xdut.xcore.gp3)=0 v(xdut.xcore.gn3)={vdd}
+ v(xdut.xcore.gp4)=0 v(xdut.xcore.gn4)={vdd}
+ v(xdut.xcore.gp5)=0 v(xdut.xcore.gn5)={vdd}
+ v(xdut.xcore.gp6)=0 v(xdut.xcore.gn6)={vdd}
+ v(xdut.xcore.gp7)=0 v(xdut.xcore.gn7)={vdd}
+ v(xdut.xcore.gp8)=0 v(xdut.xcore.gn8)={vdd}
+ v(xdut.xcore.gp9)=0 v(xdut.xcore.gn9)={vdd}
+ v(xdut.xcore.gp10)=0 v(xdut.xcore.gn10)={vdd}
+ v(xdut.xcore.gp11)=0 v(xdut.xcore.gn11)={vdd}
+ v(xdut.xcore.gp12)=0 v(xdut.xcore.gn12)={vdd}
+ v(xdut.xcore.gp13)=0 v(xdut.xcore.gn13)={vdd}
+ v(xdut.xcore.gp14)=0 v(xdut.xcore.gn14)={vdd}
+ v(xdut.xcore.gp15)=0 v(xdut.xcore.gn15)={vdd}
+ v(xdut.xcore.gp16)=0 v(xdut.xcore.gn16)={vdd}
+ v(xdut.xcore.gp17)=0 v(xdut.xcore.gn17)={vdd}
+ v(xdut.xcore.gp18)=0 v(xdut.xcore.gn18)={vdd}
+ v(xdut.xcore.gp19)=0 v(xdut.xcore.gn19)={vdd}
+ v(xdut.xcore.gp20)=0 v(xdut.xcore.gn20)={vdd}
+ v(xdut.xcore.gp21)=0 v(xdut.xcore.gn21)={vdd}
+ v(xdut.xcore.gp22)=0 v(xdut.xcore.gn22)={vdd}
+ v(xdut.xcore.gp23)=0 v(xdut.xcore.gn23)={vdd}
+ v(xdut.xcore.gp24)=0 v(xdut.xcore.gn24)={vdd}
+ v(xdut.xcore.gp25)=0 v(xdut.xcore.gn25)={vdd}
+ v(xdut.xcore.gp26)=0 v(xdut.xcore.gn26)={vdd}
+ v(xdut.xcore.gp27)=0 v(xdut.xcore.gn27)={vdd}
+ v(xdut.xcore.gp28)=0 v(xdut.xcore.gn28)={vdd}
+ v(xdut.xcore.gp29)=0 v(xdut.xcore.gn29)={vdd}
+ v(xdut.xcore.gp30)=0 v(xdut.xcore.gn30)={vdd}
+ v(xdut.xcore.gp31)=0 v(xdut.xcore.gn31)={vdd}
+ v(xdut.xcore.gp32)={vdd} v(xdut.xcore.gn32)=0
+ v(xdut.xcore.gp33)={vdd} v(xdut.xcore.gn33)=0
+ v(xdut.xcore.gp34)={vdd} v(xdut.xcore.gn34)=0
+ v(xdut.xcore.gp35)={vdd} v(xdut.xcore.gn35)=0
+ v(xdut.xcore.gp36)={vdd} v(xdut.xcore.gn36)=0
+ v(xdut.xcore.gp37)={vdd} v(xdut.xcore.gn37)=0
+ v(xdut.xcore.gp38)={vdd} v(xdut.xcore.gn38)=0
+ v(xdut.xcore.gp39)={vdd} v(xdut.xcore.gn39)=0
+ v(xdut.xcore.gp40)={vdd} v(xdut.xcore.gn40)=0
+ v(xdut.xcore.gp41)={vdd} v(xdut.xcore.gn41)=0
+ v(xdut.xcore.gp42)={vdd} v(xdut.xcore.gn42)=0
+ v(xdut.xcore.gp43)={vdd} v(xdut.xcore.gn43)=0
+ v(xdut.xcore.gp44)={vdd} v(xdut.xcore.gn44)=0
+ v(xdut.xcore.gp45)={vdd} v(xdut.xcore.gn45)=0
+ v(xdut.xcore.gp46)={vdd} v(xdut.xcore.gn46)=0
+ v(xdut.xcore.gp47)={vdd} v(xdut.xcore.gn47)=0
+ v(xdut.xcore.gp48)={vdd} v(xdut.xcore.gn48)=0
+ v(xdut.xcore.gp49)={vdd} v(xdut.xcore.gn49)=0
+ v(xdut.xcore.gp50)={vdd} v(xdut.xcore.gn50)=0
+ v(xdut.xcore.gp51)={vdd} v(xdut.xcore.gn51)=0
+ v(xdut.xcore.gp52)={vdd} v(xdut.xcore.gn52)=0
+ v(xdut.xcore.gp53)={vdd} v(xdut.xcore.gn53)=0
+ v(xdut.xcore.gp54)={vdd} v(xdut.xcore.gn54)=0
+ v(xdut.xcore.gp55)={vdd} v(xdut.xcore.gn55)=0
+ v(xdut.xcore.gp56)={vdd} v(xdut.xcore.gn56)=0
+ v(xdut.xcore.gp57)={vdd} v(xdut.xcore.gn57)=0
+ v(xdut.xcore.gp58)={vdd} v(xdut.xcore.gn58)=0
+ v(xdut.xcore.gp59)={vdd} v(xdut.xcore.gn59)=0
+ v(xdut.xcore.gp60)={vdd} v(xdut.xcore.gn60)=0
+ v(xdut.xcore.gp61)={vdd} v(xdut.xcore.gn61)=0
+ v(xdut.xcore.gp62)={vdd} v(xdut.xcore.gn62)=0
+ v(xdut.xcore.gp63)={vdd} v(xdut.xcore.gn63)=0
+ v(xdut.xcore.gp64)={vdd} v(xdut.xcore.gn64)=0
+ v(xdut.xcore.gp65)={vdd} v(xdut.xcore.gn65)=0
+ v(xdut.xcore.gp66)={vdd} v(xdut.xcore.gn66)=0
