* Stand-in for the serial inputs of tx_drv at post code 0, for sweeps with SERTIMING_LOAD=standin.
* Each net carries one inverter of 64 fins a side, which draws 5.2 fC an edge at tt, as the
* pre-drivers of the first lane did (5.1 fC); it is heavier than the present pre-driver.
vdrv vddd 0 {vdd}
.subckt sertiming_load a vdd vss
nn y a vss vss nmos_lvt l=20n nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)} $ 64 fins: one fin a side for each of 64 units
np y a vdd vdd pmos_lvt l=20n nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)} $ 64 fins: one fin a side for each of 64 units
cy y vss 4f
cwy y vss {0.15f*cscale*wl}
.ends sertiming_load
xloaddm dm vddd 0 sertiming_load
xloaddmb dmb vddd 0 sertiming_load
xloaddp dp vddd 0 sertiming_load
xloaddpb dpb vddd 0 sertiming_load
