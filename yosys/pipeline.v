module pipeline (clk, a, b, cin, sum, cout);
  input clk;
  input [3:0] a, b;
  input cin;
  output reg [3:0] sum;
  output reg cout;

  reg [3:0] a_held, b_held;
  reg cin_held;
  wire [3:0] added;
  wire carry;

  adder4 adder (.a(a_held), .b(b_held), .cin(cin_held), .sum(added), .cout(carry));

  always @(posedge clk) begin
    a_held <= a;
    b_held <= b;
    cin_held <= cin;
    sum <= added;
    cout <= carry;
  end
endmodule
