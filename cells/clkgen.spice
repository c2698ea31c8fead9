* clkgen: two-phase non-overlapping clock generator with delayed phases, complements,
* comparator clock and DAC gating (gridsense_modulator).
* Ports: clk v p1 p1b p1d p1db p2 p2b p2d p2db cmp dacp dacpb dacn dacnb vdd vss
*   clk high -> p1 (sample), clk low -> p2 (transfer). p1d, p2d: p1, p2 delayed by one delay
*   unit (td >= 1.5 ns) on both edges. Cross-coupled NOR pair fed back from the delayed phases:
*   p2 rises only after p1d has fallen plus the NOR and two delay units (tno >= 3 ns), and the
*   same the other way. cmp = NOT p1 (rises on p1's fall). dacp = p2d AND v,
*   dacn = p2d AND NOT v; v changes only while p2d is low, so both DAC phases are low while it
*   changes (break-before-make); dacpb, dacnb are the NAND outputs themselves.
* Delay unit (DU): a slow inverter (long channel, 3 um) charging a 4u x 4u cap_cmim (24 fF),
* then a fast inverter that restores the edge. Sized for td >= 1.5 ns at the fastest corner.
* clkgen_timing carries the modulator's gates on every output as kit devices (first-landing review
* L8); its runs `signoff sim signoff/gridsense.toml clkgen_timing --corner C` of 2026-12-24 give
* td 2.32 ns at tt, 2.78 at ss_cold, 2.46 at ff_hot (the long-channel delay moves little over the
* corners), tno 5.63, 6.97 and 5.69 ns (5.48 to 6.77 counted on the complements), p1 and p2 high
* >= 231.0 ns, and 3.4 uA at tt.
* Output drivers (4u/2u) were sized for about 150 fF of switch gates (the first cut's estimate, still
* named beside them). The same runs measure the loads they carry in the modulator (gate charge over
* VDD plus 20 fF of wire): p2 196 fF at tt (170 at ss_cold, 225 at ff_hot), p2b 77, p2d 71, p2db 67,
* p1 86, p1d 50, p1b 32, p1db 30, cmp 33, the DAC phases 25 to 30 fF; and every output's 10-90 %
* edges: the slowest is p2b's rise at tt and ss_cold (0.41 and 0.52 ns) and p2's rise at ff_hot
* (0.35 ns).
* Every cap_cmim has its bottom plate (MINUS) on vss, its top plate (PLUS) on the delay node.
.subckt clkgen clk v p1 p1b p1d p1db p2 p2b p2d p2db cmp dacp dacpb dacn dacnb vdd vss
* --- input buffer: clean edges from the bench clock, true and complement
XMi0p ckb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; light load on clk
XMi0n ckb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; half the PMOS width
XMi1p ckt ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; drives one NOR input
XMi1n ckt ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; half the PMOS width
* --- cross-coupled NORs: xa = NOR(ckb, p2d) starts p1; xb = NOR(ckt, p1d) starts p2
XMa1 xas ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; series PMOS of NOR a
XMa2 xa p2d xas vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; series PMOS of NOR a (feedback input)
XMa3 xa ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; parallel NMOS
XMa4 xa p2d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; parallel NMOS (feedback input)
XMb1 xbs ckt vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; series PMOS of NOR b
XMb2 xb p1d xbs vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; series PMOS of NOR b (feedback input)
XMb3 xb ckt vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; parallel NMOS
XMb4 xb p1d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; parallel NMOS (feedback input)
* --- branch 1: xa -> DU -> DU -> a1 (p1) -> DU -> b1 (p1d)
XMs1p s1 xa vdd vdd sg13_lv_pmos w=0.6u l=3u ng=1        ; DU slow inverter: long L sets the delay
XMs1n s1 xa vss vss sg13_lv_nmos w=0.3u l=3u ng=1        ; NMOS half width: balanced rise/fall
XCs1 s1 vss cap_cmim w=4u l=4u                           ; 24 fF delay load
XMf1p a0 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; DU restoring inverter
XMf1n a0 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; DU restoring inverter
XMs2p s2 a0 vdd vdd sg13_lv_pmos w=0.6u l=3u ng=1        ; second DU of the non-overlap delay
XMs2n s2 a0 vss vss sg13_lv_nmos w=0.3u l=3u ng=1        ; second DU
XCs2 s2 vss cap_cmim w=4u l=4u                           ; 24 fF delay load
XMf2p a1 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; restoring inverter -> a1 (p1 timing)
XMf2n a1 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; restoring inverter
XMs3p s3 a1 vdd vdd sg13_lv_pmos w=0.6u l=3u ng=1        ; td delay unit (p1 -> p1d)
XMs3n s3 a1 vss vss sg13_lv_nmos w=0.3u l=3u ng=1        ; td delay unit
XCs3 s3 vss cap_cmim w=4u l=4u                           ; 24 fF delay load
XMf3p b1 s3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; restoring inverter -> b1 (p1d timing)
XMf3n b1 s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; restoring inverter
* --- branch 1 outputs: p1 = NOT(NOT a1), p1b = NOT a1 (p1b leads p1 by one small stage)
XMo1p a1n a1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; pre-driver of p1
XMo1n a1n a1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; pre-driver of p1
XMo2p p1 a1n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2      ; p1 driver, 150 fF of switch gates
XMo2n p1 a1n vss vss sg13_lv_nmos w=2u l=0.13u ng=1      ; p1 driver
XMo3p p1b a1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2      ; p1b driver, 150 fF
XMo3n p1b a1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1      ; p1b driver
XMo4p b1n b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; pre-driver of p1d
XMo4n b1n b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; pre-driver of p1d
XMo5p p1d b1n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2     ; p1d driver, 150 fF (bootsw ctl) + NOR b
XMo5n p1d b1n vss vss sg13_lv_nmos w=2u l=0.13u ng=1     ; p1d driver
XMo6p p1db b1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2     ; p1db driver, 150 fF (bootsw ctlb)
XMo6n p1db b1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1     ; p1db driver
* --- branch 2: xb -> DU -> DU -> a2 (p2) -> DU -> b2 (p2d), the mirror of branch 1
XMs4p s4 xb vdd vdd sg13_lv_pmos w=0.6u l=3u ng=1        ; DU slow inverter
XMs4n s4 xb vss vss sg13_lv_nmos w=0.3u l=3u ng=1        ; DU slow inverter
XCs4 s4 vss cap_cmim w=4u l=4u                           ; 24 fF delay load
XMf4p c0 s4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; restoring inverter
XMf4n c0 s4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; restoring inverter
XMs5p s5 c0 vdd vdd sg13_lv_pmos w=0.6u l=3u ng=1        ; second DU
XMs5n s5 c0 vss vss sg13_lv_nmos w=0.3u l=3u ng=1        ; second DU
XCs5 s5 vss cap_cmim w=4u l=4u                           ; 24 fF delay load
XMf5p a2 s5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; restoring inverter -> a2 (p2 timing)
XMf5n a2 s5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; restoring inverter
XMs6p s6 a2 vdd vdd sg13_lv_pmos w=0.6u l=3u ng=1        ; td delay unit (p2 -> p2d)
XMs6n s6 a2 vss vss sg13_lv_nmos w=0.3u l=3u ng=1        ; td delay unit
XCs6 s6 vss cap_cmim w=4u l=4u                           ; 24 fF delay load
XMf6p b2 s6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; restoring inverter -> b2 (p2d timing)
XMf6n b2 s6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; restoring inverter
* --- branch 2 outputs
XMo7p a2n a2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; pre-driver of p2
XMo7n a2n a2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; pre-driver of p2
XMo8p p2 a2n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2      ; p2 driver, 150 fF
XMo8n p2 a2n vss vss sg13_lv_nmos w=2u l=0.13u ng=1      ; p2 driver
XMo9p p2b a2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2      ; p2b driver, 150 fF
XMo9n p2b a2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1      ; p2b driver
XMoap b2n b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; pre-driver of p2d
XMoan b2n b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; pre-driver of p2d
XMobp p2d b2n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2     ; p2d driver, 150 fF + NOR a + two NANDs
XMobn p2d b2n vss vss sg13_lv_nmos w=2u l=0.13u ng=1     ; p2d driver
XMocp p2db b2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2     ; p2db driver, 150 fF
XMocn p2db b2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1     ; p2db driver
* --- comparator clock: cmp = NOT p1, rises just after p1 falls (the summer is then floating)
XMcp cmp p1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       ; 30 fF: comparator clock input + wire
XMcn cmp p1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1       ; half the PMOS width
* --- DAC gating: dacpb = NAND(p2d, v), dacnb = NAND(p2d, NOT v), dacp/dacn their inverses
XMvp vbi v vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1      ; local NOT v: one small gate on v
XMvn vbi v vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; local NOT v
XMg1 dacpb p2d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; NAND p: parallel PMOS, 30 fF (PMOS switch gates)
XMg2 dacpb v vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1      ; NAND p: parallel PMOS
XMg3 dacpb p2d gp vss sg13_lv_nmos w=2u l=0.13u ng=1     ; NAND p: series NMOS, 2x width
XMg4 gp v vss vss sg13_lv_nmos w=2u l=0.13u ng=1         ; NAND p: series NMOS
XMg5 dacp dacpb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; dacp driver, 30 fF (NMOS switch gates)
XMg6 dacp dacpb vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; dacp driver
XMh1 dacnb p2d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; NAND n: parallel PMOS
XMh2 dacnb vbi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; NAND n: parallel PMOS
XMh3 dacnb p2d gn vss sg13_lv_nmos w=2u l=0.13u ng=1     ; NAND n: series NMOS
XMh4 gn vbi vss vss sg13_lv_nmos w=2u l=0.13u ng=1       ; NAND n: series NMOS
XMh5 dacn dacnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; dacn driver, 30 fF
XMh6 dacn dacnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; dacn driver
.ends clkgen
