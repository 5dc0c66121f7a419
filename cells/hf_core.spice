* the converter core: 15 tiles on the ladder, calibration switches, clock buffer
* Port order: VDD VSS VIN VREFP VREFN VSTIM RCHG VCAL CLK EN0..EN59 SEL0..SEL59 CHG DIS Q0..Q59
.subckt hf_core VDD VSS VIN VREFP VREFN VSTIM RCHG VCAL CLK EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9
+ EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28
+ EN29 EN30 EN31 EN32 EN33 EN34 EN35 EN36 EN37 EN38 EN39 EN40 EN41 EN42 EN43 EN44 EN45 EN46 EN47
+ EN48 EN49 EN50 EN51 EN52 EN53 EN54 EN55 EN56 EN57 EN58 EN59 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6
+ SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23
+ SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 SEL32 SEL33 SEL34 SEL35 SEL36 SEL37 SEL38 SEL39
+ SEL40 SEL41 SEL42 SEL43 SEL44 SEL45 SEL46 SEL47 SEL48 SEL49 SEL50 SEL51 SEL52 SEL53 SEL54 SEL55
+ SEL56 SEL57 SEL58 SEL59 CHG DIS Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18
+ Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42
+ Q43 Q44 Q45 Q46 Q47 Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 Q56 Q57 Q58 Q59

* ladder: VREFN = tap 0, VREFP = tap 32
XLB VREFN T1 VSS hf_ladder_bot
XLS1 T1 T2 T3 VSS hf_ladder_seg
XLS2 T3 T4 T5 VSS hf_ladder_seg
XLS3 T5 T6 T7 VSS hf_ladder_seg
XLS4 T7 T8 T9 VSS hf_ladder_seg
XLS5 T9 T10 T11 VSS hf_ladder_seg
XLS6 T11 T12 T13 VSS hf_ladder_seg
XLS7 T13 T14 T15 VSS hf_ladder_seg
XLS8 T15 T16 T17 VSS hf_ladder_seg
XLS9 T17 T18 T19 VSS hf_ladder_seg
XLS10 T19 T20 T21 VSS hf_ladder_seg
XLS11 T21 T22 T23 VSS hf_ladder_seg
XLS12 T23 T24 T25 VSS hf_ladder_seg
XLS13 T25 T26 T27 VSS hf_ladder_seg
XLS14 T27 T28 T29 VSS hf_ladder_seg
XLS15 T29 T30 T31 VSS hf_ladder_seg
XLT T31 VREFP VSS hf_ladder_top

* calibration switches and clock buffer
XCS VDD VSS VSTIM RCHG VCAL CHG DIS hf_calsw
XCB VDD VSS CLK CLKB hf_clkbuf

* tiles, level k on tap 2k
XT1 VDD VSS VIN VCAL T1 T2 T3 CLKB EN0 EN1 EN2 EN3 SEL0 SEL1 SEL2 SEL3 Q0 Q1 Q2 Q3 hf_tile
XT2 VDD VSS VIN VCAL T3 T4 T5 CLKB EN4 EN5 EN6 EN7 SEL4 SEL5 SEL6 SEL7 Q4 Q5 Q6 Q7 hf_tile
XT3 VDD VSS VIN VCAL T5 T6 T7 CLKB EN8 EN9 EN10 EN11 SEL8 SEL9 SEL10 SEL11 Q8 Q9 Q10 Q11 hf_tile
XT4 VDD VSS VIN VCAL T7 T8 T9 CLKB EN12 EN13 EN14 EN15 SEL12 SEL13 SEL14 SEL15 Q12 Q13 Q14 Q15
+ hf_tile
XT5 VDD VSS VIN VCAL T9 T10 T11 CLKB EN16 EN17 EN18 EN19 SEL16 SEL17 SEL18 SEL19 Q16 Q17 Q18 Q19
+ hf_tile
XT6 VDD VSS VIN VCAL T11 T12 T13 CLKB EN20 EN21 EN22 EN23 SEL20 SEL21 SEL22 SEL23 Q20 Q21 Q22 Q23
+ hf_tile
XT7 VDD VSS VIN VCAL T13 T14 T15 CLKB EN24 EN25 EN26 EN27 SEL24 SEL25 SEL26 SEL27 Q24 Q25 Q26 Q27
+ hf_tile
XT8 VDD VSS VIN VCAL T15 T16 T17 CLKB EN28 EN29 EN30 EN31 SEL28 SEL29 SEL30 SEL31 Q28 Q29 Q30 Q31
+ hf_tile
XT9 VDD VSS VIN VCAL T17 T18 T19 CLKB EN32 EN33 EN34 EN35 SEL32 SEL33 SEL34 SEL35 Q32 Q33 Q34 Q35
+ hf_tile
XT10 VDD VSS VIN VCAL T19 T20 T21 CLKB EN36 EN37 EN38 EN39 SEL36 SEL37 SEL38 SEL39 Q36 Q37 Q38 Q39
+ hf_tile
XT11 VDD VSS VIN VCAL T21 T22 T23 CLKB EN40 EN41 EN42 EN43 SEL40 SEL41 SEL42 SEL43 Q40 Q41 Q42 Q43
+ hf_tile
XT12 VDD VSS VIN VCAL T23 T24 T25 CLKB EN44 EN45 EN46 EN47 SEL44 SEL45 SEL46 SEL47 Q44 Q45 Q46 Q47
+ hf_tile
XT13 VDD VSS VIN VCAL T25 T26 T27 CLKB EN48 EN49 EN50 EN51 SEL48 SEL49 SEL50 SEL51 Q48 Q49 Q50 Q51
+ hf_tile
XT14 VDD VSS VIN VCAL T27 T28 T29 CLKB EN52 EN53 EN54 EN55 SEL52 SEL53 SEL54 SEL55 Q52 Q53 Q54 Q55
+ hf_tile
XT15 VDD VSS VIN VCAL T29 T30 T31 CLKB EN56 EN57 EN58 EN59 SEL56 SEL57 SEL58 SEL59 Q56 Q57 Q58 Q59
+ hf_tile

* estimated wire loads: VIN, VCAL and CLKB run about 750 um along the 15 tiles (0.13 fF/um)
CWVIN VIN VSS 100f
CWVCAL VCAL VSS 100f
CWCLK CLKB VSS 100f
* Q runs about 150 um to the logic (0.1 fF/um)
CWQ0 Q0 VSS 15f
CWQ1 Q1 VSS 15f
CWQ2 Q2 VSS 15f
CWQ3 Q3 VSS 15f
CWQ4 Q4 VSS 15f
CWQ5 Q5 VSS 15f
CWQ6 Q6 VSS 15f
CWQ7 Q7 VSS 15f
CWQ8 Q8 VSS 15f
CWQ9 Q9 VSS 15f
CWQ10 Q10 VSS 15f
CWQ11 Q11 VSS 15f
CWQ12 Q12 VSS 15f
CWQ13 Q13 VSS 15f
CWQ14 Q14 VSS 15f
CWQ15 Q15 VSS 15f
CWQ16 Q16 VSS 15f
CWQ17 Q17 VSS 15f
CWQ18 Q18 VSS 15f
CWQ19 Q19 VSS 15f
CWQ20 Q20 VSS 15f
CWQ21 Q21 VSS 15f
CWQ22 Q22 VSS 15f
CWQ23 Q23 VSS 15f
CWQ24 Q24 VSS 15f
CWQ25 Q25 VSS 15f
CWQ26 Q26 VSS 15f
CWQ27 Q27 VSS 15f
CWQ28 Q28 VSS 15f
CWQ29 Q29 VSS 15f
CWQ30 Q30 VSS 15f
CWQ31 Q31 VSS 15f
CWQ32 Q32 VSS 15f
CWQ33 Q33 VSS 15f
CWQ34 Q34 VSS 15f
CWQ35 Q35 VSS 15f
CWQ36 Q36 VSS 15f
CWQ37 Q37 VSS 15f
CWQ38 Q38 VSS 15f
CWQ39 Q39 VSS 15f
CWQ40 Q40 VSS 15f
CWQ41 Q41 VSS 15f
CWQ42 Q42 VSS 15f
CWQ43 Q43 VSS 15f
CWQ44 Q44 VSS 15f
CWQ45 Q45 VSS 15f
CWQ46 Q46 VSS 15f
CWQ47 Q47 VSS 15f
CWQ48 Q48 VSS 15f
CWQ49 Q49 VSS 15f
CWQ50 Q50 VSS 15f
CWQ51 Q51 VSS 15f
CWQ52 Q52 VSS 15f
CWQ53 Q53 VSS 15f
CWQ54 Q54 VSS 15f
CWQ55 Q55 VSS 15f
CWQ56 Q56 VSS 15f
CWQ57 Q57 VSS 15f
CWQ58 Q58 VSS 15f
CWQ59 Q59 VSS 15f
.ends hf_core
