* static CMOS gates of the DAC logic

.subckt cdac_inv a y vdd vss wn=0.3u wp=0.6u
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ sized by the caller
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ sized by the caller
.ends cdac_inv

.subckt cdac_nand2 a b y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum logic
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum logic
XMNA y a mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stack of two
XMNB mid b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stack of two
.ends cdac_nand2

.subckt cdac_nand3 a b c y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum logic
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum logic
XMPC y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum logic
XMNA y a mid1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ stack of three
XMNB mid1 b mid2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ stack of three
XMNC mid2 c vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 $ stack of three
.ends cdac_nand3

.subckt cdac_nor2 a b y vdd vss
XMPA mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ stack of two
XMPB y b mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ stack of two
XMNA y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum logic
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum logic
.ends cdac_nor2

.subckt cdac_nor3 a b c y vdd vss
XMPA mid1 a vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 $ stack of three
XMPB mid2 b mid1 vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 $ stack of three
XMPC y c mid2 vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 $ stack of three
XMNA y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum logic
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum logic
XMNC y c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum logic
.ends cdac_nor3
