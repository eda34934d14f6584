* static gates of the comparator's control logic
.subckt comparator_inv vdd vss a y
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 2x the NMOS for balanced edges
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
.ends comparator_inv

.subckt comparator_nand2 vdd vss a b y
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as the inverter
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as the inverter
XMNA y a mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stacked, 2x
XMNB mid b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stacked, 2x
.ends comparator_nand2

.subckt comparator_nor2 vdd vss a b y
XMPA mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ stacked, 2x
XMPB y b mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ stacked, 2x
XMNA y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
.ends comparator_nor2

.subckt comparator_nor3 vdd vss a b c y
XMPA m1 a vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 $ stacked, 3x
XMPB m2 b m1 vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 $ stacked, 3x
XMPC y c m2 vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 $ stacked, 3x
XMNA y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XMNC y c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
.ends comparator_nor3
