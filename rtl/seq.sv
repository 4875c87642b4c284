// scgain wake-up sequencer

module seq (
    input  logic clkg,
    input  logic en,
    output logic run,
    output logic rdy
);

    logic [1:0] sync;
    logic [2:0] count;

    // synchronise en, taking en as data so that no tie cell is needed
    always_ff @(posedge clkg or negedge en) begin
        if (!en) sync <= 2'b00;
        else     sync <= {sync[0], en};
    end

    // count cycles after synchronisation
    always_ff @(posedge clkg or negedge en) begin
        if (!en)                     count <= 3'd0;
        else if (sync[1] && !rdy)    count <= count + 3'd1;
    end

    // register the outputs
    always_ff @(posedge clkg or negedge en) begin
        if (!en) begin
            run <= 1'b0;
            rdy <= 1'b0;
        end else begin
            if (sync[1] && count == 3'd1) run <= 1'b1;
            if (sync[1] && count == 3'd5) rdy <= 1'b1;
        end
    end

endmodule
