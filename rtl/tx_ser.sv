module tx_ser (
    input  logic        ck500,
    input  logic        ck1g,
    input  logic        ck2i,
    input  logic        rst500_n,
    input  logic        rst1g_n,
    input  logic        rst2_n,
    input  logic [31:0] word,
    input  logic        word_valid,
    output logic [7:0]  dm,
    output logic [7:0]  dp,
    output logic        dvalid
);

  // word phase toggles
  logic toggle500;
  logic toggle1g;

  always_ff @(posedge ck500 or negedge rst500_n) begin
    if (!rst500_n) toggle500 <= 1'b0;
    else toggle500 <= !toggle500;
  end

  // 32 to 16 at ck1g
  // The half select comes from the ck500 toggle seen twice at ck1g, so the low half is always
  // taken on the ck1g edge in the middle of a ck500 cycle, whichever edge reset left on.
  logic [1:0]  seen500;
  logic        high16;
  logic [15:0] half;
  logic        half_valid;

  assign high16 = seen500[0] ^ seen500[1];

  always_ff @(posedge ck1g or negedge rst1g_n) begin
    if (!rst1g_n) begin
      seen500    <= '0;
      half       <= '0;
      half_valid <= 1'b0;
      toggle1g   <= 1'b0;
    end else begin
      seen500    <= {seen500[0], toggle500};
      half       <= high16 ? word[31:16] : word[15:0];
      half_valid <= word_valid;
      toggle1g   <= !toggle1g;
    end
  end

  // 16 to 8 at ck2i, post set one bit later
  logic [1:0] seen1g;
  logic       high8;
  logic [7:0] byte_next;

  assign high8     = seen1g[0] ^ seen1g[1];
  assign byte_next = high8 ? half[15:8] : half[7:0];

  always_ff @(posedge ck2i or negedge rst2_n) begin
    if (!rst2_n) begin
      seen1g <= '0;
      dm     <= '0;
      dp     <= '0;
      dvalid <= 1'b0;
    end else begin
      seen1g <= {seen1g[0], toggle1g};
      dm     <= byte_next;
      dp     <= {byte_next[6:0], dm[7]};
      dvalid <= half_valid;
    end
  end

endmodule
