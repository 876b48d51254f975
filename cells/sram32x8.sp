* sram32x8: 32 x 8 6T SRAM macro, 16 x 16 array with 2:1 column mux
.subckt sram32x8 CLK A0 A1 A2 A3 A4 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 WE TM
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD VSS

xcontrol CLK A0 A1 A2 A3 A4 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 WE TM TAP TAPW WLR
+ PRE_N WLEN KILLN WDEN SAE SEL0 SEL0_N SEL1 SEL1_N RA1 RA1B RA2 RA2B RA3 RA3B RA4 RA4B
+ WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 TML VDD VSS control

xdecoder RA1 RA1B RA2 RA2B RA3 RA3B RA4 RA4B WLEN KILLN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLR VDD VSS row_decoder

xchain WLR TML TAP TAPW VDD VSS sae_chain

xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS array

* column slices, bit b on columns 2b and 2b+1
xs0 BL0 BLB0 BL1 BLB1 PRE_N SEL0 SEL0_N SEL1 SEL1_N WD0 WDEN SAE DOUT0 VDD VSS column_slice
xs1 BL2 BLB2 BL3 BLB3 PRE_N SEL0 SEL0_N SEL1 SEL1_N WD1 WDEN SAE DOUT1 VDD VSS column_slice
xs2 BL4 BLB4 BL5 BLB5 PRE_N SEL0 SEL0_N SEL1 SEL1_N WD2 WDEN SAE DOUT2 VDD VSS column_slice
xs3 BL6 BLB6 BL7 BLB7 PRE_N SEL0 SEL0_N SEL1 SEL1_N WD3 WDEN SAE DOUT3 VDD VSS column_slice
xs4 BL8 BLB8 BL9 BLB9 PRE_N SEL0 SEL0_N SEL1 SEL1_N WD4 WDEN SAE DOUT4 VDD VSS column_slice
xs5 BL10 BLB10 BL11 BLB11 PRE_N SEL0 SEL0_N SEL1 SEL1_N WD5 WDEN SAE DOUT5 VDD VSS column_slice
xs6 BL12 BLB12 BL13 BLB13 PRE_N SEL0 SEL0_N SEL1 SEL1_N WD6 WDEN SAE DOUT6 VDD VSS column_slice
xs7 BL14 BLB14 BL15 BLB15 PRE_N SEL0 SEL0_N SEL1 SEL1_N WD7 WDEN SAE DOUT7 VDD VSS column_slice
.ends sram32x8
