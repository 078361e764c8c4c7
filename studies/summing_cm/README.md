# Summing-node common mode

Each sampling capacitor takes the input against vcm and then dumps against the reference. The CMFB holds only the outputs, so the charge balance of the common mode settles the summing nodes at

    x_cm = vcm + CM(ref) - CM(in)

and each transfer moves x_cm by C1/(C1 + CFB) = 1/6 of the way there, so it settles within some tens of samples.

The deck `body.spice` holds both sides of the integrator with ideal switches and an ideal OTA whose outputs sit at vcm plus the differential gain, with C1 = C2 = 2.23 pF and CFB = 11.2 pF. The inputs and references are DC and differentially zero, so only the common mode moves. It is a study of the plan, not a signed-off block.

| case | CM(in) | CM(ref) | hand x_cm | x_cm at 10 us | x at 2 us (hand) |
|---|---|---|---|---|---|
| `case_apart.cir` | 1.5 V | 0.5 V | 0.5 V | 0.500 V | 0.529 V (0.526 V) |
| `case_low_in.cir` | 1.4 V | 1.6 V | 1.7 V | 1.700 V | 1.694 V (1.695 V) |
| `case_high_in.cir` | 1.6 V | 1.4 V | 1.3 V | 1.300 V | 1.306 V (1.305 V) |

The figures come from `ngspice -b case_NAME.cir` in this folder (ngspice 45), both sides reading the same value. The hand figure at 2 us is x_cm + (x(0) - x_cm)(5/6)^20 after 20 transfers from 1.5 V.

The first row is the case of the review. A user who drives references of 1 V and 0 V with inputs centred on 1.5 V pulls the summing nodes to 0.5 V, where an NMOS input pair cuts off. The spec therefore states that inputs and references are both centred on vcm within 100 mV (`operating.cm_tolerance`). Note that the two tolerances add at the summing node, so the OTA input pair must work from 1.3 V to 1.7 V of input common mode, and the settling bench must run at both ends.
