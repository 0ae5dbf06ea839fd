* the default trim, the code nearest 100 kHz at code 15 and tt
.param trim=9
