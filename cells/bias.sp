* constant-gm bias reference with start-up and power-down

.subckt bias vdd vss pd vbp vbn

* power-down control
XMPDI pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static inverter, small load
XMNDI pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static inverter, small load
XMPDP vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ pulls vbp to vdd, off in operation
XMNDG gate pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ holds the core gate at vss
XMNDN vbn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ holds vbn at vss

* core, 5 uA a branch
XMP1 vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ half unit at half current, same density as the unit
XMP2 gate vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ mirror of the diode
XMN1 gate gate vss vss sg13_lv_nmos w=4u l=1u ng=1 $ wide for headroom at ss 1.08 V
XMN2 vbp gate source vss sg13_lv_nmos w=16u l=1u ng=4 $ K = 4
XR1 source vss vss rhigh w=1u l=7u b=0 $ sets gm, about 5 uA at tt

* vbn branch, 10 uA
XMP3 vbn vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ one PMOS unit
XMN3 vbn vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 $ one NMOS unit, diode

* start-up
XMPS1 sense_supply pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ cuts the sense current in power-down
XMPS2 sense vss sense_supply vdd sg13_lv_pmos w=0.3u l=10u ng=1 $ weak pull-up, about 1 uA at most
XMNS1 sense gate vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ overpowers the pull-up once the core is on
XMNS2 sense pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ start-up off in power-down
XMNS3 vbp sense gate vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ kicks the core out of its zero state

XW1 vbp vss cparasitic c=10f $ wire
XW2 vbn vss cparasitic c=10f $ wire
.ends bias
