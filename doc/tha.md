# Track-and-hold (release 3): plan and rules

Not built yet. The plan is architecture section 3.3: tha-sef, an npn13G2 emitter
follower switched by steering its bias current onto a cap_cmim hold capacitor, cascoded as
in section 3.1; tha-boot, an sg13_lv NMOS bootstrapped switch with a cap_cmim hold
capacitor and a boost capacitor. 50 MS/s; input near 10 MHz for coherent sampling.

Rules the blocks and their benches keep, from the second review of the plan (issue 6,
doc/design_review.rst). Each stands in signoff/pending until its bench exists and passes.

1. tha-boot: the boost capacitor charges from an on-chip rail of at most 1.2 V, never
   from the 2.97 to 3.63 V supply. A command bench reads $SIGNOFF_NETLIST, finds every
   sg13_lv device, and fails when any terminal pair passes the kit's rated voltage
   (1.2 V core oxide) at start-up (supply ramps of 10 ns and 1 us), in track or in hold.
   (pending: tha:spec:lv_terminal_v)
2. tha-sef: the vce command bench of the amplifier (architecture section 5) runs on tha-sef
   too: the supply ramps, then a clocked full-scale input, at every corner; it fails above
   1.5 V on any npn13G2. (pending: tha:spec:sef_vce)
3. The sfdr bench prints fullscale_vpp only when the held-sample gain from mid-scale to
   each end of that amplitude lies within 0.9 to 1.05; otherwise the bench fails. A
   clipping track-and-hold then can't pass the binding fullscale row.
   (pending: tha:spec:fullscale_gain)
