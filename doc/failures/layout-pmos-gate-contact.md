# Gate contacts of the drawn pMOS sat too close to their diffusion

The first device trial of the layout script (trial "devices" in the layout run folder, checked with the kit's KLayout deck and with Magic's full rules) passed KLayout but gave 243 Magic errors of "poly contact spacing to P-diffusion < 0.235um (licon.9 + psdm.5a)". The gate bar had been placed for the nMOS rule, with its contacts 0.21 um from the diffusion, and the p+ implant that encloses a pMOS diffusion sets a larger spacing. The bar now starts 0.155 um from the diffusion and its contacts 0.235 um from it, for both polarities, and every later trial is clean on this rule.
