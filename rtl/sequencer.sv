// blellip test sequencer

`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic test,
    input  logic por_n,
    output logic inj,
    output logic strobe
);

  logic [6:0] count;
  logic       wrap;
  logic       clear_n;

  // Clear while TEST is low or the power-on reset is asserted
  assign clear_n = test & por_n;

  // Count cycles while TEST is high
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      count  <= '0;
      strobe <= 1'b0;
      wrap   <= 1'b0;
    end else begin
      count  <= count + 7'd1;
      strobe <= (count == 7'd126);
      wrap   <= (count == 7'd127);
    end
  end

  // Toggle INJ on the falling edge after the strobe falls
  // The falling clock edge starts phi1, so the injected step is sampled a whole phase later.
  always_ff @(negedge clk or negedge clear_n) begin
    if (!clear_n) inj <= 1'b0;
    else if (wrap) inj <= ~inj;
  end

endmodule
