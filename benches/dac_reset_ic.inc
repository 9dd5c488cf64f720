* slave state of every cell register at the reset code 512 (unary cells 0 to 31 on IOUTP, the rest and
* the binary cells on IOUTN) during the operating point, released when the transient starts. The
* slaves are bistable, and without this the operating point at ff_hot left them balanced half way, every
* switch off, and the bias chain still recovering 40 ns later (a .nodeset did not hold them). A low s
* steers the cell to IOUTP.
.ic
+ v(xdut.xcore.xreg0.s)=0 v(xdut.xcore.xreg0.r)={vdd}
+ v(xdut.xcore.xreg1.s)=0 v(xdut.xcore.xreg1.r)={vdd}
+ v(xdut.xcore.xreg2.s)=0 v(xdut.xcore.xreg2.r)={vdd}
+ v(xdut.xcore.xreg3.s)=0 v(xdut.xcore.xreg3.r)={vdd}
+ v(xdut.xcore.xreg4.s)=0 v(xdut.xcore.xreg4.r)={vdd}
+ v(xdut.xcore.xreg5.s)=0 v(xdut.xcore.xreg5.r)={vdd}
+ v(xdut.xcore.xreg6.s)=0 v(xdut.xcore.xreg6.r)={vdd}
+ v(xdut.xcore.xreg7.s)=0 v(xdut.xcore.xreg7.r)={vdd}
+ v(xdut.xcore.xreg8.s)=0 v(xdut.xcore.xreg8.r)={vdd}
+ v(xdut.xcore.xreg9.s)=0 v(xdut.xcore.xreg9.r)={vdd}
+ v(xdut.xcore.xreg10.s)=0 v(xdut.xcore.xreg10.r)={vdd}
+ v(xdut.xcore.xreg11.s)=0 v(xdut.xcore.xreg11.r)={vdd}
+ v(xdut.xcore.xreg12.s)=0 v(xdut.xcore.xreg12.r)={vdd}
+ v(xdut.xcore.xreg13.s)=0 v(xdut.xcore.xreg13.r)={vdd}
+ v(xdut.xcore.xreg14.s)=0 v(xdut.xcore.xreg14.r)={vdd}
+ v(xdut.xcore.xreg15.s)=0 v(xdut.xcore.xreg15.r)={vdd}
+ v(xdut.xcore.xreg16.s)=0 v(xdut.xcore.xreg16.r)={vdd}
+ v(xdut.xcore.xreg17.s)=0 v(xdut.xcore.xreg17.r)={vdd}
+ v(xdut.xcore.xreg18.s)=0 v(xdut.xcore.xreg18.r)={vdd}
+ v(xdut.xcore.xreg19.s)=0 v(xdut.xcore.xreg19.r)={vdd}
+ v(xdut.xcore.xreg20.s)=0 v(xdut.xcore.xreg20.r)={vdd}
+ v(xdut.xcore.xreg21.s)=0 v(xdut.xcore.xreg21.r)={vdd}
+ v(xdut.xcore.xreg22.s)=0 v(xdut.xcore.xreg22.r)={vdd}
+ v(xdut.xcore.xreg23.s)=0 v(xdut.xcore.xreg23.r)={vdd}
+ v(xdut.xcore.xreg24.s)=0 v(xdut.xcore.xreg24.r)={vdd}
+ v(xdut.xcore.xreg25.s)=0 v(xdut.xcore.xreg25.r)={vdd}
+ v(xdut.xcore.xreg26.s)=0 v(xdut.xcore.xreg26.r)={vdd}
+ v(xdut.xcore.xreg27.s)=0 v(xdut.xcore.xreg27.r)={vdd}
+ v(xdut.xcore.xreg28.s)=0 v(xdut.xcore.xreg28.r)={vdd}
+ v(xdut.xcore.xreg29.s)=0 v(xdut.xcore.xreg29.r)={vdd}
+ v(xdut.xcore.xreg30.s)=0 v(xdut.xcore.xreg30.r)={vdd}
+ v(xdut.xcore.xreg31.s)=0 v(xdut.xcore.xreg31.r)={vdd}
+ v(xdut.xcore.xreg32.s)={vdd} v(xdut.xcore.xreg32.r)=0
+ v(xdut.xcore.xreg33.s)={vdd} v(xdut.xcore.xreg33.r)=0
+ v(xdut.xcore.xreg34.s)={vdd} v(xdut.xcore.xreg34.r)=0
+ v(xdut.xcore.xreg35.s)={vdd} v(xdut.xcore.xreg35.r)=0
+ v(xdut.xcore.xreg36.s)={vdd} v(xdut.xcore.xreg36.r)=0
+ v(xdut.xcore.xreg37.s)={vdd} v(xdut.xcore.xreg37.r)=0
+ v(xdut.xcore.xreg38.s)={vdd} v(xdut.xcore.xreg38.r)=0
+ v(xdut.xcore.xreg39.s)={vdd} v(xdut.xcore.xreg39.r)=0
+ v(xdut.xcore.xreg40.s)={vdd} v(xdut.xcore.xreg40.r)=0
+ v(xdut.xcore.xreg41.s)={vdd} v(xdut.xcore.xreg41.r)=0
+ v(xdut.xcore.xreg42.s)={vdd} v(xdut.xcore.xreg42.r)=0
+ v(xdut.xcore.xreg43.s)={vdd} v(xdut.xcore.xreg43.r)=0
+ v(xdut.xcore.xreg44.s)={vdd} v(xdut.xcore.xreg44.r)=0
+ v(xdut.xcore.xreg45.s)={vdd} v(xdut.xcore.xreg45.r)=0
+ v(xdut.xcore.xreg46.s)={vdd} v(xdut.xcore.xreg46.r)=0
+ v(xdut.xcore.xreg47.s)={vdd} v(xdut.xcore.xreg47.r)=0
+ v(xdut.xcore.xreg48.s)={vdd} v(xdut.xcore.xreg48.r)=0
+ v(xdut.xcore.xreg49.s)={vdd} v(xdut.xcore.xreg49.r)=0
+ v(xdut.xcore.xreg50.s)={vdd} v(xdut.xcore.xreg50.r)=0
+ v(xdut.xcore.xreg51.s)={vdd} v(xdut.xcore.xreg51.r)=0
+ v(xdut.xcore.xreg52.s)={vdd} v(xdut.xcore.xreg52.r)=0
+ v(xdut.xcore.xreg53.s)={vdd} v(xdut.xcore.xreg53.r)=0
+ v(xdut.xcore.xreg54.s)={vdd} v(xdut.xcore.xreg54.r)=0
+ v(xdut.xcore.xreg55.s)={vdd} v(xdut.xcore.xreg55.r)=0
+ v(xdut.xcore.xreg56.s)={vdd} v(xdut.xcore.xreg56.r)=0
+ v(xdut.xcore.xreg57.s)={vdd} v(xdut.xcore.xreg57.r)=0
+ v(xdut.xcore.xreg58.s)={vdd} v(xdut.xcore.xreg58.r)=0
+ v(xdut.xcore.xreg59.s)={vdd} v(xdut.xcore.xreg59.r)=0
+ v(xdut.xcore.xreg60.s)={vdd} v(xdut.xcore.xreg60.r)=0
+ v(xdut.xcore.xreg61.s)={vdd} v(xdut.xcore.xreg61.r)=0
+ v(xdut.xcore.xreg62.s)={vdd} v(xdut.xcore.xreg62.r)=0
+ v(xdut.xcore.xreg63.s)={vdd} v(xdut.xcore.xreg63.r)=0
+ v(xdut.xcore.xreg64.s)={vdd} v(xdut.xcore.xreg64.r)=0
+ v(xdut.xcore.xreg65.s)={vdd} v(xdut.xcore.xreg65.r)=0
+ v(xdut.xcore.xreg66.s)={vdd} v(xdut.xcore.xreg66.r)=0
