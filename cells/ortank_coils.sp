* ==========================================================================
* ortank_coils.sp   lumped triple-coil transformer
* ==========================================================================
.subckt ortank_coils TP TN SP1 SP2 VDDC SN1 SN2 VSS

* ---- primary at the gates ---------------------------------------------------
* The kit has no inductor model, so the coils are L, K and R elements. Series
* resistances are fixed values: coil Q does not move with corner.
L1        TP    X1    0.62n          ; resonates 8.45 to 9.95 GHz with 410 to 580 fF
R1        X1    TN    2.922          ; Q 12 at 9 GHz

* ---- PMOS source coil, centre tap to VDDC -----------------------------------
* The secondaries are low-impedance resonators: small coils against large
* source banks, so that the running pairs' capacitance moves the source
* resonances little. L2 halves give 0.067 nH differential. The centre-tap feed
* adds common-mode inductance only, which places the PMOS side's common-mode
* resonance at 2F0.
L2A       SP1   Y2A   0.0293n        ; half of L2
R2A       Y2A   CT2   0.572          ; L2 Q 10 at 27 GHz
L2B       CT2   Y2B   0.0293n        ; half of L2
R2B       Y2B   SP2   0.572          ; L2 Q 10 at 27 GHz
L2C       CT2   Y2C   0.02758n       ; centre-tap feed, sets 2F0
R2C       Y2C   VDDC  0.468          ; Q 10 at 27 GHz

* ---- NMOS source coil, centre tap to VSS ------------------------------------
L3A       SN1   Y3A   0.032n         ; half of L3
R3A       Y3A   CT3   0.760          ; L3 Q 10 at 27 GHz
L3B       CT3   Y3B   0.032n         ; half of L3
R3B       Y3B   SN2   0.760          ; L3 Q 10 at 27 GHz
L3C       CT3   Y3C   0.00275n       ; centre-tap feed, sets 4F0, a short wide strap
R3C       Y3C   VSS   0.0467         ; Q 10 at 27 GHz

* ---- couplings --------------------------------------------------------------
* The primary couples equally to both halves of each secondary, so common-mode
* current in L2 or L3 induces nothing in L1. The secondaries are offset rather
* than stacked: at K23 0.3 the differential resonances split into two humps
* near 2.6 and 3.2 F0 and the 3 dB band at the source nodes had no centre.
* The inductance matrix is positive definite (smallest eigenvalue of the
* coupling matrix 0.56).
K2        L2A   L2B   0.15           ; L2 half to half, low to keep L2 differential small
K3        L3A   L3B   0.4            ; L3 half to half, raises L3 differential
K12A      L1    L2A   0.25           ; primary to L2
K12B      L1    L2B   0.25
K13A      L1    L3A   0.25           ; primary to L3
K13B      L1    L3B   0.25
K23AA     L2A   L3A   0.15           ; offset halves, same side
K23BB     L2B   L3B   0.15
K23AB     L2A   L3B   0.05           ; offset halves, opposite side
K23BA     L2B   L3A   0.05
KCT       L2C   L3C   0.3            ; stacked centre-tap feeds

.ends ortank_coils
