* zapkhn analog top: core, level shifters and readback
* ENABLE, BOOST and HOLD come from zapkhn_seq on DVDD
.subckt zapkhn IN LP BP HP VMID IBIAS AVDD DVDD VSS ENABLE BOOST HOLD ENABLE_RB HOLD_RB

* level shifters, each powers up with OUT low
xls1 ENABLE enh enl DVDD AVDD VSS lshift
xls2 BOOST boosth boostl DVDD AVDD VSS lshift
* HOLD is shifted inverted, so the OFF skew of the latch leaves the clamps on
xmn1 hold_n HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmp1 hold_n HOLD DVDD DVDD sg13_lv_pmos w=1u l=0.13u
xls3 hold_n holdl holdh DVDD AVDD VSS lshift

xcore IN LP BP HP VMID IBIAS AVDD VSS enh enl boosth boostl holdh holdl core

* readback on DVDD through hv gates, no static current at AVDD levels
xmn2 ENABLE_RB enl VSS VSS sg13_hv_nmos w=1u l=0.45u
xmp2 ENABLE_RB enl DVDD DVDD sg13_hv_pmos w=2u l=0.4u
xmn3 HOLD_RB holdl VSS VSS sg13_hv_nmos w=1u l=0.45u
xmp3 HOLD_RB holdl DVDD DVDD sg13_hv_pmos w=2u l=0.4u
.ends zapkhn
