* static CMOS gates of the DAC logic

.subckt cdac_inv a y vdd vss wn=0.3u wp=0.6u
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={max(1, floor(wp/4u))} $ sized by the caller
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={max(1, floor(wn/2u))} $ sized by the caller
.ends cdac_inv

.subckt cdac_nand2 a b y vdd vss wn=0.6u wp=0.6u
XMPA y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ sized by the caller
XMPB y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ sized by the caller
XMNA y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ stack of two
XMNB mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ stack of two
.ends cdac_nand2

.subckt cdac_nor2 a b y vdd vss
XMPA mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ stack of two
XMPB y b mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ stack of two
XMNA y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum logic
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum logic
.ends cdac_nor2

.subckt cdac_nor3 a b c y vdd vss wn=0.3u wp=1.8u
XMPA mid1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ stack of three
XMPB mid2 b mid1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ stack of three
XMPC y c mid2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ stack of three
XMNA y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ sized by the caller
XMNB y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ sized by the caller
XMNC y c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ sized by the caller
.ends cdac_nor3

* y = not(a1 and a2 or b1 and b2 or c)
.subckt cdac_aoi221 a1 a2 b1 b2 c y vdd vss
XMPA1 mid1 a1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 $ stack of three
XMPA2 mid1 a2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 $ stack of three
XMPB1 mid2 b1 mid1 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 $ stack of three
XMPB2 mid2 b2 mid1 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 $ stack of three
XMPC y c mid2 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 $ stack of three
XMNA1 y a1 na vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stack of two
XMNA2 na a2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stack of two
XMNB1 y b1 nb vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stack of two
XMNB2 nb b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stack of two
XMNC y c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum logic
.ends cdac_aoi221

* y = not(a1 and a2 and a3 or b or c)
.subckt cdac_aoi311 a1 a2 a3 b c y vdd vss
XMPA1 mid1 a1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ stack of three
XMPA2 mid1 a2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ stack of three
XMPA3 mid1 a3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ stack of three
XMPB mid2 b mid1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ stack of three
XMPC y c mid2 vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ stack of three
XMNA1 y a1 na1 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stack of three, the reset on a 0 decision
XMNA2 na1 a2 na2 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stack of three, the reset on a 0 decision
XMNA3 na2 a3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stack of three, the reset on a 0 decision
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum logic
XMNC y c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum logic
.ends cdac_aoi311

* y = not(a1 and a2 or b)
.subckt cdac_aoi21 a1 a2 b y vdd vss
XMPA1 mid a1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ stack of two
XMPA2 mid a2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ stack of two
XMPB y b mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ stack of two
XMNA1 y a1 na vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stack of two
XMNA2 na a2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stack of two
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum logic
.ends cdac_aoi21
