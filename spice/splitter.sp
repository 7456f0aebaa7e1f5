* Phase splitter: inverting and non-inverting unity-gain stages with capacitive feedback

* PSEUDO-RESISTOR
* Two diode-connected lvt PMOS back to back, held off, with their well at VDD as at the pair gates.
* The well's body effect puts the pair above 20 Tohm at ff_hot, against the 8 Gohm that a 10 Hz
* corner with 2 pF needs, without a series string that would add devices to every transient.
.subckt pr_pair a b vdd
xa mid mid a vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xb mid mid b vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
.ends pr_pair

* INVERTING STAGE
* amp is the OTA output and out the loaded node. The splitter ties them, and the stability bench
* puts its injection source between them.
.subckt split_inv vdd vss vin vsplit init init_b ibias amp out
xota vdd vss vsplit sum amp ibias ota
* Cin = Cf = 2 pF sets a gain of -1, and 2 pF keeps the OTA input capacitance a 1% error
xcin vin sum sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
xcf out sum sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
* init switch, minimum lvt devices for little charge on the summing node
xsn sum init out vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xsp sum init_b out vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
* pseudo-resistor across Cf
xpr sum out vdd pr_pair
* wire loads
cw_sum sum vss 10f
cw_out out vss 20f
.ends split_inv

* NON-INVERTING STAGE
.subckt split_noninv vdd vss vin vsplit init init_b ibias amp out
xota vdd vss hi out amp ibias ota
* same 2 pF as the inverting stage, so both see VIN alike
xcin vin hi sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
xsn hi init vsplit vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
xsp hi init_b vsplit vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
* input pseudo-resistor as in the inverting stage, holding Cin at vsplit
xpr hi vsplit vdd pr_pair
cw_hi hi vss 10f
cw_out out vss 20f
.ends split_noninv

* SPLITTER
.subckt splitter vdd vss vin vsplit init_split init_split_b ibn_inv ibn_noninv vpos vneg
xinv vdd vss vin vsplit init_split init_split_b ibn_inv vneg vneg split_inv
xnoninv vdd vss vin vsplit init_split init_split_b ibn_noninv vpos vpos split_noninv
cw_vin vin vss 20f
.ends splitter
