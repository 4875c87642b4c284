// scgain wake-up sequencer

module seq (
    input  logic clkg,
    input  logic en,
    input  logic rst_n,
    output logic run,
    output logic rdy
);

    logic [1:0] sync;
    logic [2:0] count;

    // synchronise en
    // rst_n clears every flip-flop; a supply that can come up in any state needs it held low until the
    // supply is good, so the stage drives it with en AND the power gate's power-good.
    always_ff @(posedge clkg or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], en};
    end

    // count cycles after synchronisation, saturating at 7
    always_ff @(posedge clkg or negedge rst_n) begin
        if (!rst_n)              count <= 3'd0;
        else if (!sync[1])       count <= 3'd0;
        else if (count != 3'd7)  count <= count + 3'd1;
    end

    // decode the outputs from the count
    // rdy follows run, so a state with rdy high and run low clears on the next edge.
    always_ff @(posedge clkg or negedge rst_n) begin
        if (!rst_n) begin
            run <= 1'b0;
            rdy <= 1'b0;
        end else begin
            run <= sync[1] && count >= 3'd1;
            rdy <= run && sync[1] && count >= 3'd5;
        end
    end

endmodule
