* driver at post code 0 and trim code 81, into pads and a 100 ohm termination
.include @WORK@/tx_drv.sp
.include @WORK@/tx_drvseg.sp
.include @WORK@/tx_predrv.sp
vdrv vddd 0 {vdd}
vvs vs 0 {vs}
xdrv vddd vs 0 txp txn dm dmb dp dpb 0 0 0 0 0 0
+ vddd 0 0 0 vddd 0 vddd 0 vddd 0 0 0 vddd 0 vddd 0 tx_drv
xpadp txp 0 tx_pad
xpadn txn 0 tx_pad
rtermp txp tcm 50
rtermn txn tcm 50
ctcm tcm 0 10p
