* stand-in comparator for the benches' measurement logic, not a circuit
.subckt comparator INP INN STR1 STR2 CALP CALN QP QN VDD VSS
* STR1 above VDD/2, as a 0/1 node with a 1 ps edge
BS1 S1I VSS V = (V(STR1) > 0.5 * V(VDD)) ? 1 : 0
RS1 S1I S1 1k
CS1I S1 VSS 1f
* stub_tdp and stub_tdn delay a positive and a negative decision. Each is a ramp that reaches 0.5 that
* long after S1 steps up and is reset within picoseconds while S1 is low, so that no cycle leaves a memory.
* The first decision after the operating point takes stub_first longer (FD is 0 until S1 first falls).
BDP VSS SP I = (V(S1) > 0.5) ? 0.5e-15 / (stub_tdp + stub_first * (1 - V(FD))) : -1e-3 * V(SP)
CDP SP VSS 1f
BDN VSS SN I = (V(S1) > 0.5) ? 0.5e-15 / (stub_tdn + stub_first * (1 - V(FD))) : -1e-3 * V(SN)
CDN SN VSS 1f
BFA VSS FA I = (V(S1) > 0.5) ? 1e-3 * (1 - V(FA)) : 0
CFA FA VSS 1f
RFA FA VSS 1e12
BFD VSS FD I = (V(S1) < 0.5) ? 1e-3 * (V(FA) - V(FD)) : 0
CFD FD VSS 1f
RFD FD VSS 1e12
* input noise, one Gaussian value of stub_noise sigma a cycle. It changes 0.1 period into the reset half,
* away from the quarter period at which benches move their inputs, because a source breakpoint on a
* paused and resumed time point stops the transient with "timestep too small".
VNZ NZ VSS dc 0 trrandom(2 {1/fclk} {0.1/fclk} {stub_noise} 0)
* the last decision: L1 follows SG while S1 is high, L2 takes L1 while S1 is low and holds it through
* the next decision, which moves the threshold by +stub_memory/2 after a positive decision and by
* -stub_memory/2 after a negative one
BL1 VSS L1 I = (V(S1) > 0.5) ? 1e-3 * (V(SG) - V(L1)) : 0
CL1 L1 VSS 1f
RL1 L1 VSS 1e12
BL2 VSS L2 I = (V(S1) < 0.5) ? 1e-3 * (V(L1) - V(L2)) : 0
CL2 L2 VSS 1f
RL2 L2 VSS 1e12
* SG is 1 for a positive decision: INP - INN above the threshold, or below it with stub_sense = -1
BSG SGI VSS V = ((V(INP) - V(INN) + V(NZ) - stub_offset - stub_memory * (V(L2) - 0.5)) * stub_sense > 0) ? 1 : 0
RSG SGI SG 1k
CSG SG VSS 1f
* outputs reset while STR1 is low, as a real cell's do. With stub_rest = 0 they rest at VDD and the
* loser falls, with stub_rest = 1 they rest at 0 V and the winner rises.
BQN QNI VSS V = (stub_rest > 0.5) ? ((V(S1) > 0.5 && V(SG) < 0.5 && V(SN) > 0.5) ? V(VDD) : 0)
+ : ((V(S1) > 0.5 && V(SG) > 0.5 && V(SP) > 0.5) ? 0 : V(VDD))
BQP QPI VSS V = (stub_rest > 0.5) ? ((V(S1) > 0.5 && V(SG) > 0.5 && V(SP) > 0.5) ? V(VDD) : 0)
+ : ((V(S1) > 0.5 && V(SG) < 0.5 && V(SN) > 0.5) ? 0 : V(VDD))
* 100 ohm into the bench's 10 fF, a 1 ps edge that the solver can follow
RQN QNI QN 100
RQP QPI QP 100
* clock nets load the drivers as a small cell would
CS1 STR1 VSS 10f
CS2 STR2 VSS 6f
.ends comparator

* the stand-in beside the clock drivers' schematic, as the benches instantiate the top cell. The inner
* nets that the noise bench reaches by name are tied down here, as the extracted cell's flat nets are.
.subckt comparator_top INP INN CK CALP CALN QP QN STR1 STR2 VDD VCLK VSS
XC INP INN STR1 STR2 CALP CALN QP QN VDD VSS comparator
XG CK STR1 STR2 VCLK VSS clockgen
RTIP xc_tip VSS 1g
RTIN xc_tin VSS 1g
RTAIL xc_tail VSS 1g
RLP xc_lp VSS 1g
RLN xc_ln VSS 1g
* a leak from INP, which a held input shows, and a load on CK
RLEAK INP VSS {stub_leak}
CCK CK VSS {stub_cck}
.ends comparator_top
