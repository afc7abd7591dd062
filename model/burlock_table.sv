// ------------------------------------------------------------------
// burlock_table.sv  --  fitted table with linear interpolation
// ------------------------------------------------------------------
`timescale 1ns / 1fs

module burlock_table #(
    parameter NAME    = "table.txt",
    parameter COLUMNS = 2
);
    import burlock_files::*;

    localparam int SIZE = 16384;

    real entry [0:SIZE * COLUMNS - 1];
    real area  [0:SIZE - 1];
    int  rows = 0;

    function real value(int column, int row);
        return entry[row * COLUMNS + column];
    endfunction

    // Last row whose first column is at or below x, -1 below the table.
    // The search walks from the row found last, because every caller asks
    // for slowly moving x. Entries are read directly, since function calls
    // dominate the run time in Icarus.
    int cursor = 0;

    function int row_below(real x);
        if (x < entry[0])
            return -1;
        while (cursor < rows - 1 && entry[(cursor + 1) * COLUMNS] <= x)
            cursor++;
        while (cursor > 0 && entry[cursor * COLUMNS] > x)
            cursor--;
        return cursor;
    endfunction

    // Held at the end values, or carried on along the end segments
    function real at(int column, real x, bit extend);
        int  row;
        real x0, x1, y0, y1;
        if (rows == 1)
            return entry[column];
        row = row_below(x);
        if (row < 0)        row = 0;
        if (row > rows - 2) row = rows - 2;
        x0 = entry[row * COLUMNS];
        x1 = entry[(row + 1) * COLUMNS];
        y0 = entry[row * COLUMNS + column];
        y1 = entry[(row + 1) * COLUMNS + column];
        if (!extend && x <= x0) return y0;
        if (!extend && x >= x1) return y1;
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    // Integral of the second column from the first row to x
    function real integral(real x);
        int  row;
        real dx, slope;
        row = row_below(x);
        if (row < 0)
            return 0.0;
        if (row == rows - 1)
            return area[row];
        dx    = x - entry[row * COLUMNS];
        slope = (entry[(row + 1) * COLUMNS + 1] - entry[row * COLUMNS + 1])
              / (entry[(row + 1) * COLUMNS] - entry[row * COLUMNS]);
        return area[row] + entry[row * COLUMNS + 1] * dx + slope * dx * dx / 2;
    endfunction

    // ------------------------------------------------------------------
    // Loading
    // ------------------------------------------------------------------
    initial begin : load
        string path, line;
        int    handle, found;
        real   word [0:2];
        path   = {folder(), "/", NAME};
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "burlock_model: cannot open %s", path);
        while (!$feof(handle)) begin
            line = "";
            void'($fgets(line, handle));
            if (line.len() < 2 || line[0] == "#")
                continue;
            found = $sscanf(line, "%f %f %f", word[0], word[1], word[2]);
            if (found != COLUMNS)
                $fatal(1, "burlock_model: %s: expected %0d numbers in '%s'", path, COLUMNS, line);
            if (rows == SIZE)
                $fatal(1, "burlock_model: %s has more than %0d rows", path, SIZE);
            if (rows > 0 && word[0] <= value(0, rows - 1))
                $fatal(1, "burlock_model: %s: first column must ascend", path);
            for (int column = 0; column < COLUMNS; column++)
                entry[rows * COLUMNS + column] = word[column];
            rows++;
        end
        $fclose(handle);
        if (rows == 0)
            $fatal(1, "burlock_model: %s holds no rows", path);

        area[0] = 0.0;
        for (int row = 1; row < rows; row++)
            area[row] = area[row - 1]
                      + (value(1, row) + value(1, row - 1)) / 2 * (value(0, row) - value(0, row - 1));
    end

endmodule
