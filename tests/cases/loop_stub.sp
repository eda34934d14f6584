* Linear stand-in for the comparator in the loop deck, with a known loop gain
* Each well's loop is error = offset - sense*(vdd - well), then an amplifier of DC gain gain
* with poles pole1 and pole2 (Hz) that pulls the selected hold node down. The loop gain at DC is
* gain*sense, or coarse*sense while the deck holds the fine timer's ramp at vss. The deck probes
* and nodesets nodes inside the comparator, so the stand-in keeps their names as internal nodes.

.subckt cparasitic a b c=1f
C1 a b {c}
.ends

.subckt bias vdd vss pd vbp vbn
Rp vbp vss 1meg
Rn vbn vss 1meg
R1 pdb vss 1meg
R2 gate vss 1meg
R3 source vss 1meg
R4 sense vss 1meg
R5 sense_supply vss 1meg
.ends

.subckt stub_latch
R1 comp_n 0 1meg
R2 dummy 0 1meg
R3 dummy_n 0 1meg
R4 tail 0 1meg
R5 tail2 0 1meg
R6 clock 0 1meg
R7 clock_b 0 1meg
R8 set 0 1meg
R9 set_b 0 1meg
R10 clear 0 1meg
R11 clear_b 0 1meg
R12 qa 0 1meg
R13 qb 0 1meg
R14 da 0 1meg
R15 db 0 1meg
R16 ga 0 1meg
R17 gb 0 1meg
.ends

.subckt stub_preamp
R1 tail 0 1meg
.ends

.subckt stub_trim vdd inp inn pol wellp welln holdp holdn gain=100 sense=1 pole1=1e3 pole2=1e6
+ coarse=10
R1 sp 0 1meg
R2 sn 0 1meg
R3 scp 0 1meg
R4 scn 0 1meg
R5 dfp 0 1meg
R6 dfn 0 1meg
R7 dcp 0 1meg
R8 dcn 0 1meg
R9 da 0 1meg
R10 g1 0 1meg
R11 vbp2 0 1meg
R12 avp 0 1meg
R13 avn 0 1meg
R14 tail 0 1meg
R15 vdde 0 1meg
R16 dam 0 1meg
R17 g1m 0 1meg
R18 sap 0 1meg
R19 san 0 1meg
R20 gpp 0 1meg
R21 gpn 0 1meg
R22 gcp 0 1meg
R23 gcn 0 1meg
R24 loadp 0 1meg
R25 loadn 0 1meg
R26 csr 0 1meg
R27 floor 0 1meg
R28 vfg 0 1meg
R29 ennc 0 1meg
R30 released_b 0 1meg
R31 released 0 1meg
R32 fine 0 1meg
R33 fine_b 0 1meg
R34 ea 0 1meg
R35 trackb 0 1meg
R36 track 0 1meg
R37 coarse_b 0 1meg
R38 coarse 0 1meg
R39 enpc 0 1meg
R40 enpcb 0 1meg
R41 enncb 0 1meg
R42 drive_b 0 1meg
R43 drive 0 1meg
R44 polb 0 1meg
R45 eab 0 1meg
R46 hold_off 0 1meg
R47 trim_amp_b 0 1meg
R48 kick_sink 0 1meg
R49 kick 0 1meg
R50 enp 0 1meg
R51 enn 0 1meg
R52 enpb 0 1meg
R53 ennb 0 1meg
R54 waiting 0 1meg
R55 ramp 0 1meg
R56 fine_ramp vdd 1meg
R57 trim_drive_b 0 1meg
R58 settled 0 1meg
R59 settled_b 0 1meg
R60 bypass 0 1meg
R61 pullp 0 1meg
R62 pulln 0 1meg

* error of the selected well
Bselect select 0 v={v(pol)/v(vdd)}
Ra ea_b 0 1meg
Eerror ea_a ea_b value={v(select)*(v(inp) - v(inn) - sense*(v(vdd) - v(wellp)))
+ + (1 - v(select))*(v(inn) - v(inp) - sense*(v(vdd) - v(welln)))}

* two poles
* fine gain with the timer's ramp high, coarse gain with it held at vss
Bfine fine_level 0 v={v(fine_ramp)/v(vdd)}
Epole ep1 0 value={(gain*v(fine_level) + coarse*(1 - v(fine_level)))*(v(ea_a) - v(ea_b))}
Rpole ep1 ep2 1k
Cpole ep2 0 {1/(2*3.14159265358979*1k*pole1)}
Ebuffer ep3 0 ep2 0 1
Rpole2 ep3 ep4 1k
Cpole2 ep4 0 {1/(2*3.14159265358979*1k*pole2)}

* output current into the selected hold node
Bout_p holdp vdd i={1m*v(select)*v(ep4)}
Bout_n holdn vdd i={1m*(1 - v(select))*v(ep4)}
Rhold_p vdd holdp 1k
Rhold_n vdd holdn 1k
.ends

.subckt comparator vdd vss inp inn vbp vbn strobe pol trim_amp trim_drive pd comp done wellp welln holdp holdn
+ gain=100 sense=1 pole1=1e3 pole2=1e6 coarse=10
Xpre stub_preamp
Xlat stub_latch
Xtrm vdd inp inn pol wellp welln holdp holdn stub_trim gain={gain} sense={sense} pole1={pole1} pole2={pole2}
+ coarse={coarse}
Rout outp 0 1meg
Rouf outn 0 1meg
Rcomp comp 0 1meg
Rdone done 0 1meg
.ends
