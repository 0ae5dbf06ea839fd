package nb_biquad_paths;

  localparam real PI = 3.14159265358979323846;

  // paths, one for each output copy of each transconductor
  localparam int PATHS = 13;
  localparam int GM0_V0 = 0;
  localparam int GM1_V1 = 1;
  localparam int GM1_HP = 2;
  localparam int GM1_BS = 3;
  localparam int GM1_AP = 4;
  localparam int GM2_V2 = 5;
  localparam int GM2_BP = 6;
  localparam int GM2_V0 = 7;
  localparam int GM2_AP = 8;
  localparam int GM3_BS = 9;
  localparam int GM3_AP = 10;
  localparam int GM3_V0 = 11;
  localparam int GM3_LP = 12;

  // outputs
  localparam int OUTPUTS = 5;
  localparam int LP = 0;
  localparam int HP = 1;
  localparam int BP = 2;
  localparam int BS = 3;
  localparam int AP = 4;

endpackage
