# Porting notes

easel-octet takes the eight-phase receiver of Reconfigurable Passive Mixer-First Receivers (Chapters 2 and 3) from 45-nm SOI to bulk SKY130 at 1.8 V. The architecture is kept: eight switches driven by non-overlapping pulses, baseband capacitors, four differential amplifiers and a circulant-symmetric network of resistors around them. The changes below each have their reason.

## Mixer and LO

- The LO is 200 MHz, where the dissertation covers 0.3 to 3.9 GHz. A bulk nfet_01v8 switch of about 10 ohm carries about 0.1 pF of drain and overlap capacitance, so Ron times Coff is near 1 ps. The pulse width of 625 ps keeps the switch's own RC well inside one phase, and the drivers stay near the current budget.
- The switches are nfet_01v8 (L = 0.15 um, W = 150 um in 30 fingers) with the body at ground and the source at vcm = 0.45 V, where the SOI switches had floating bodies. The gate swings from 0 to vdd. The plan's 110 um gave 19.9 ohm at ss_hot, so the width grew to 150 um for 14.7 ohm there (mixer_ron). The RF node then carries 1.17 pF at tt instead of about 1 pF, and the drivers draw about 0.97 mA instead of 0.8 mA.
- The final drivers stay in the drawn core beside their switches, and the three pre-driver stages of each phase form their own leaf, lo_predriver, which hands an active-low lob_j to the core. The core is drawn with Magic's device generators, and every whole-circuit bench simulates its extracted netlist.
- The extracted RF node carries about 2 pF, twice the plan's estimate, mostly the Cac bottom plate over the substrate and the coupling between the drain and source fingers of the switches. The codes are computed with the extracted value.
- The baseband capacitor CB is 60 pF of cap_mim_m3_1 per phase. It is set by the stability of the k = 3 loop at ff_cold (design review D4), not only by the IF bandwidth.
- The clock splitter and the ring of dynamic registers follow Section 3.1.1. The bench clock runs at four times the LO (800 MHz) and the registers alternate between the two clock phases.
- The start-up gate is a NOR of the eight outputs driving the first register, as in the dissertation, where it is drawn as an OR into an NMOS.

## Baseband amplifier

- The input pair is pfet_01v8_lvt. The 45-nm design used 112-nm floating-body PFETs. In bulk SKY130 the standard PMOS threshold of 1.11 V at ss_cold leaves no headroom for an input at 0.405 V (design review D3).
- The NMOS active loads of the dissertation become long folding sinks in a folded cascode, because NMOS flicker noise in this kit is still large at 5 MHz (design review D7).
- The output is a Monticelli class-AB stage in place of source followers built for measurement equipment. The outputs drive the network directly and must keep their swing under a harmonic blocker.
- The amplifier is a wideband stage of moderate gain (A near 25), not an integrator. A dominant pole inside the amplifier would turn A at the IF imaginary and make the termination inductive.
- The common-mode reference is vcm = vdd/4 from an on-chip divider, where the dissertation took an external vset. Both sides of the network sit at vcm, so the network carries no DC current.

## Circulant network and codes

- Legs 0, 2, 3, 5 and 6 are kept, as in Section 3.1.3. Leg 4 stays out because it is positive feedback.
- Each code bit switches a binary-weighted res_high_po resistor of its own through an nfet_01v8 switch at the amplifier-input end. The dissertation put three weighted resistors in series for a logarithmic range. Binary legs give the resolution that the two codes need at the 3 % level.
- Legs 3 and 5 share their bits, so the circulant stays symmetric and H3 stays real.
- The unit is 16 uS and the fields are 5, 4, 2 and 4 bits on legs 0, 3 and 5, 2 and 6 (code[14:0]). Every bit is made of parallel 0.35 um unit strips, the narrowest of the kit's fixed widths, so the binary weights do not rely on the model's width terms. Strips trimmed in width to their weights at tt moved by up to 3.2 % at ff_cold, where the kit's width bias changes.
- In this circuit the pulse runs lo0 to lo7, so for a tone above the LO leg n adds g_n (1 + A exp(+jn pi/4)) to the fundamental admittance. This is the conjugate of the dissertation's (2.4), and index 6 is the complex-match leg at 205 MHz (design review D2).
- Each code is computed with the gain A measured under that code's own network, because the class-AB output resistance makes A depend on the load (design review D1).
- Third-harmonic rejection comes from feedback through the circulant only. The feed-forward harmonic recombination of the dissertation's output buffers is not built.

## Control

- The serial interface of the dissertation, with one register per resistor, becomes a mode register of legal codes only. A raw code could load the amplifiers beyond the margin that amp_loop shows.
- Everything runs from one 1.8 V supply, where the dissertation had a 0.9 V supply for its serial interface.
