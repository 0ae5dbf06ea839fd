* the routes of the drawn macro from its pins to its blocks, taken from the extracted nb_top
* placeholder until the macro is extracted
Croute_ilp ilp 0 200f
Croute_ihp ihp 0 200f
Croute_ibp ibp 0 200f
Croute_ibs ibs 0 200f
Croute_iap iap 0 200f
