# DRC errors of the first drawn core

The first DRC run of lna_core (`signoff run signoff/core.toml --only drc`) gave three rules.

| Rule | Count | Cause | Fix |
|---|---|---|---|
| NBL.a | 6 | The deck grows an nBuLay inside every NWell more than 3 um wide. The NWell drawn around a pMOS and its ntap1 was 3.16 um wide, which gives a buried layer narrower than 1 um. | The ntap1 sits 0.6 um from the pMOS active, so the NWell stays under 3 um. |
| M1.d | 145 | The 0.29 um Metal1 pad under each gate via is 0.084 um², below 0.09 um². | The gate pad is 0.30 x 0.32 um. |
| M4.d, M3.d | 12, 2 | A spine or track for a net with one short track was a single via wide. | Spines and tracks are at least 1 um long. |

After the fixes the run reports no error.
