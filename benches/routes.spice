* the routes of the drawn macro between its pins and the core, for the benches that join the extracted blocks
* through the schematic nb_top
* Each value is the output's capacitance in the extracted nb_top less that in the extracted nb_core, from
* `signoff sim signoff/top.toml top --corner tt` and `signoff extract signoff/core.toml nb_core`
* (doc/notes/macro-layout.md). The input's is the joined IIN and V0SENSE less the two in the core.
Croute_ilp ilp 0 5.3f
Croute_ihp ihp 0 1.3f
Croute_ibp ibp 0 2.1f
Croute_ibs ibs 0 2.1f
Croute_iap iap 0 10.2f
Croute_iin iin 0 5.0f
