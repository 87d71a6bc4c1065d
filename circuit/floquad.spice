* floquad top level

* blocks wired, output-stage drains apart from the outputs
.subckt floquad_loop IN1 IN2 IN3 IN4 OUT1 OUT2 OUT3 OUT4 DRV1 DRV2 DRV3 DRV4 VOCM IBIAS PD VDD VSS
xinput IN1 IN2 IN3 IN4 OUT1 OUT2 OUT3 OUT4 A1 A2 A3 A4 NTAIL VDD VSS floquad_input

xfold1 A1 HP1 HN1 PB PC NC CMC ABP ABN PDB VDD VSS floquad_fold
xfold2 A2 HP2 HN2 PB PC NC CMC ABP ABN PDB VDD VSS floquad_fold
xfold3 A3 HP3 HN3 PB PC NC CMC ABP ABN PDB VDD VSS floquad_fold
xfold4 A4 HP4 HN4 PB PC NC CMC ABP ABN PDB VDD VSS floquad_fold

xoutput1 HP1 HN1 DRV1 PD PDB VDD VSS floquad_output
xoutput2 HP2 HN2 DRV2 PD PDB VDD VSS floquad_output
xoutput3 HP3 HN3 DRV3 PD PDB VDD VSS floquad_output
xoutput4 HP4 HN4 DRV4 PD PDB VDD VSS floquad_output

xcmfb OUT1 OUT2 OUT3 OUT4 VOCM CMC NCM PD PDB VDD VSS floquad_cmfb
xbias IBIAS PD NTAIL NCM NC PB PC ABP ABN PDB VDD VSS floquad_bias

* wire loads of the bias lines across the macro
cwire_ntail NTAIL VSS 150f
cwire_ncm NCM VSS 40f
cwire_pb PB VSS 100f
cwire_pc PC VSS 100f
cwire_nc NC VSS 100f
cwire_abp ABP VSS 100f
cwire_abn ABN VSS 100f
cwire_pd PD VSS 60f
cwire_pdb PDB VSS 120f
.ends floquad_loop

* the macro
.subckt floquad IN1 IN2 IN3 IN4 OUT1 OUT2 OUT3 OUT4 VOCM IBIAS PD VDD VSS
xloop IN1 IN2 IN3 IN4 OUT1 OUT2 OUT3 OUT4 OUT1 OUT2 OUT3 OUT4 VOCM IBIAS PD VDD VSS floquad_loop
.ends floquad
