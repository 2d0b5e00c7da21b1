// Wake-request combiner

// The combiner takes sixteen sensor requests, each active high or low as its polarity bit sets,
// masks them, gates them with an enable, raises wake when any is pending, and gives the index of the
// lowest pending request. Its constant settings go to the PLA
// macro that a later block places beside it. Yosys maps the logic with abc to the library's cells.
module wrapper (
    input  [15:0] request,
    input  [15:0] polarity,
    input  [15:0] mask,
    input         enable,
    output [15:0] pending,
    output        wake,
    output        wake_n,
    output [3:0]  source,
    output [3:0]  settings
);

  // Pending requests
  // Invert a request whose polarity bit is set, since some sensors pull their request line low.
  assign pending = (request ^ polarity) & ~mask & {16{enable}};

  // Wake when any request is pending
  assign wake = |pending;
  assign wake_n = ~wake;

  // Lowest pending request
  reg [3:0] lowest;
  integer index;
  always @* begin
    lowest = 4'd0;
    for (index = 15; index >= 0; index = index - 1)
      if (pending[index]) lowest = index[3:0];
  end
  assign source = lowest;

  // Constant settings of the PLA macro
  assign settings = 4'b1010;

  // Antenna diode on each request input
  // Instantiate the diodes by name, since the flow's antenna repair adds none to wires this short.
  genvar bit_index;
  generate
    for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1) begin : protect
      (* keep *) uplatile__antdiode_2 diode (.DIODE(request[bit_index]));
    end
  endgenerate

  // Spare gates for later changes
  // Instantiate them by name with inputs held low, since synthesis removes a gate that drives nothing.
  generate
    for (bit_index = 0; bit_index < 2; bit_index = bit_index + 1) begin : spare
      (* keep *) uplatile__nand2b_1 gate (.A_N(1'b0), .B(1'b0), .Y());
    end
  endgenerate

endmodule
