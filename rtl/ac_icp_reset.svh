// From the first transistor loop's measured lock points, to be replaced by the model's.
localparam logic [2:0] ICP_RESET_BAND0 = 3'd2;
localparam logic [2:0] ICP_RESET_BAND1 = 3'd2;
localparam logic [2:0] ICP_RESET_BAND2 = 3'd2;
localparam logic [2:0] ICP_RESET_BAND3 = 3'd2;
localparam logic [2:0] ICP_RESET_BAND4 = 3'd2;
localparam logic [2:0] ICP_RESET_BAND5 = 3'd3;
localparam logic [2:0] ICP_RESET_BAND6 = 3'd5;
localparam logic [2:0] ICP_RESET_BAND7 = 3'd7;
