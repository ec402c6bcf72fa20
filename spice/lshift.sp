.subckt lshift IN OUT OUTB DVDD AVDD VSS

* input inverter
xmn0 in_n IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xmp0 in_n IN DVDD DVDD sg13_lv_pmos w=1u l=0.13u

* pull-downs
* 6 um gives 5x the pull-up current at DVDD 1.08 V, AVDD 3.6 V, ss -40 C
xmn1 outb_latch IN VSS VSS sg13_hv_nmos w=6u l=0.45u
xmn2 out_latch in_n VSS VSS sg13_hv_nmos w=6u l=0.45u

* cross-coupled pull-ups
* 2 um length keeps them weak against a pull-down gated at DVDD
xmp1 outb_latch out_latch AVDD AVDD sg13_hv_pmos w=0.5u l=2u
xmp2 out_latch outb_latch AVDD AVDD sg13_hv_pmos w=0.5u l=2u

* off-state keeper
* Holds out_latch low while DVDD is absent and both pull-downs are off, so the latch
* powers up with OUT low and no floating node. It conducts only when out_latch is low.
xmn5 out_latch outb_latch VSS VSS sg13_hv_nmos w=0.5u l=2u

* output inverters
* sized for the 0.3 pF output load
xmn3 OUT outb_latch VSS VSS sg13_hv_nmos w=3u l=0.45u
xmp3 OUT outb_latch AVDD AVDD sg13_hv_pmos w=6u l=0.4u
xmn4 OUTB out_latch VSS VSS sg13_hv_nmos w=3u l=0.45u
xmp4 OUTB out_latch AVDD AVDD sg13_hv_pmos w=6u l=0.4u

.ends lshift
