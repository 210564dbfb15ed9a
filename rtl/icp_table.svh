// Provisional reset values of ICP_TABLE0 to 7, pump codes for N = 16.
// These stand until the generator from the tt ring and pump benches overwrites this file.
localparam logic [6:0] ICP_TABLE_RESET_0 = 7'd48;
localparam logic [6:0] ICP_TABLE_RESET_1 = 7'd48;
localparam logic [6:0] ICP_TABLE_RESET_2 = 7'd48;
localparam logic [6:0] ICP_TABLE_RESET_3 = 7'd48;
localparam logic [6:0] ICP_TABLE_RESET_4 = 7'd48;
localparam logic [6:0] ICP_TABLE_RESET_5 = 7'd48;
localparam logic [6:0] ICP_TABLE_RESET_6 = 7'd48;
localparam logic [6:0] ICP_TABLE_RESET_7 = 7'd48;
