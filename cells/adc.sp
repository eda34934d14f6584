* awasar analog top level
.include bias.sp
.include clkgen.sp
.include comparator.sp
.include cdac.sp

.subckt adc vdd vss vinp vinn vref vcm clk pd sample strobe_en trim_amp trim_drive pol
+ ptr7 ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 ptr0 clk_core comp d7 d6 d5 d4 d3 d2 d1 d0 wellp welln

Xbias vdd vss pd vbp vbn bias

Xclkgen vdd vss clk pd sample strobe_en clk_core strobe sample_e sample_eb sample_l sample_lb clkgen

* The comparator sees the N top plate on inp, so a decision of 1 keeps the bit
Xcomparator vdd vss topn topp vbp vbn strobe pol trim_amp trim_drive pd comp done wellp welln wellp welln comparator

Xcdac vdd vss vinp vinn vref vcm pd sample_e sample_eb sample_l sample_lb strobe comp done
+ ptr7 ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 ptr0 topp topn d7 d6 d5 d4 d3 d2 d1 d0 cdac

* wire loads between the blocks
Xwire_vbp vbp vss cparasitic c=20f $ bias line across the core
Xwire_vbn vbn vss cparasitic c=20f $ bias line across the core
Xwire_strobe strobe vss cparasitic c=10f $ clkgen to latch and bit cells
Xwire_comp comp vss cparasitic c=10f $ comparator to eight bit cells
Xwire_done done vss cparasitic c=10f $ comparator to eight bit cells
Xwire_sample_e sample_e vss cparasitic c=8f $ clkgen to top-plate switches
Xwire_sample_eb sample_eb vss cparasitic c=8f $ clkgen to top-plate switches
Xwire_sample_l sample_l vss cparasitic c=15f $ clkgen to 18 sampling gates
Xwire_sample_lb sample_lb vss cparasitic c=15f $ clkgen to 18 sampling gates
.ends adc
