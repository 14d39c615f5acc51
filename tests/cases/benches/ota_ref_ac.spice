* Project-written case of tests/test_crosscheck_ota.py: the OTA's reference netlist (subckt ota,
* ports IBIAS VDD VSS VCM AZ INT INTB INP INN OUTP OUTN), a copy of the design of record of
* attempt 10 (2026-12-17, docs/design-log-ota.md) with attempt 12's cascode bias (MB7 8 units, MB6 4
* units), kept fixed here so the cross-checks run on a known input.
* pMOS input pair, nMOS mirror outputs with 10x steering under nMOS cascodes (M7K/M8K, bias vcn from MB7/MB6),
* pMOS sources set by the dynamic CMFB through a wide-swing cascode mirror; M19/M20 W=4
.subckt ota IBIAS VDD VSS VCM AZ INT INTB INP INN OUTP OUTN
XMB1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=10
XMB2 nb IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=2
XMB3 nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 m=2
XMB4 vcp nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 m=2
XMB5 vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=2 m=1
XMB7 vcn IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=8
XMB6 vcn vcn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 m=4
XM0 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=22
XM1 d1 INP tail VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 m=6
XM2 d2 INN tail VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 m=6
XM3 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 m=14
XM4 d2 d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 m=14
XM7 k7 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 m=8
XM8 k8 d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 m=8
XM7B k7 d1 s7 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 m=80
XM8B k8 d2 s8 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 m=80
XM7C s7 INT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 m=1
XM8C s8 INT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.35 m=1
XM7K OUTP vcn k7 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 m=88
XM8K OUTN vcn k8 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 m=88
XM5 k5 pc VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 m=2
XM6 k6 pc VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 m=2
XM5B k5 pc s5 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 m=20
XM6B k6 pc s6 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 m=20
XM5C s5 INTB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=240 L=0.35 m=1
XM6C s6 INTB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=240 L=0.35 m=1
XM5K OUTP vcp k5 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 m=16
XM6K OUTN vcp k6 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 m=16
XM17 OUTP AZ VCM VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 m=1
XM18 OUTN AZ VCM VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 m=1
XC3 OUTP cmd sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 m=3
XC4 OUTN cmd sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 m=3
XC5 cmd VCM sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 m=1
XC6 cmr VCM sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 m=7
XM19 cmd AZ VCM VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 m=1
XM20 cmr AZ VCM VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 m=1
XM11 tc IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=8
XM9 d9 cmd tc VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 m=2
XM10 d10 cmr tc VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 m=6
XM12 d9 d9 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 m=2
XM15 d10 d10 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 m=6
XM13 pc d9 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 m=9
XMP kp pc VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 m=4
XMPK pc vcp kp VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 m=2
.ends ota
