// control of the oscillator, clocked by its own output
module pqc_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic run_en,
    output logic ready,
    output logic clk_gated
);

    localparam int unsigned READY_CYCLES = 256;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] enable_sync;
    logic       enabled;
    logic [7:0] count;
    logic       gate;
    logic       keep;

    // reset asserted at once, released on the second edge of the running clock
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) enable_sync <= '0;
        else          enable_sync <= {enable_sync[0], en};

    assign enabled = enable_sync[1];

    // ready on the 256th edge with the synchronized enable high
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            count <= '0;
            ready <= 1'b0;
        end else if (!enabled) begin
            count <= '0;
            ready <= 1'b0;
        end else if (!ready) begin
            count <= count + 8'd1;
            ready <= count == 8'(READY_CYCLES - 1);
        end

    // the gate changes only while clk is low, so the AND below never cuts a pulse
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) gate <= 1'b0;
        else          gate <= ready;

    assign clk_gated = clk & gate;

    // the loop keeps running until the edge after the gate has closed
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) keep <= 1'b0;
        else          keep <= enabled | ready | gate;

    // EN starts the stopped ring directly, since no clock runs to synchronize it
    assign run_en = rst_n & (en | keep);

endmodule
