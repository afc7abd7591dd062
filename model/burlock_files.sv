// ------------------------------------------------------------------
// burlock_files.sv  --  reading the fitted parameter files
// ------------------------------------------------------------------
`timescale 1ns / 1fs

package burlock_files;

    function automatic string folder();
        string name;
        if (!$value$plusargs("params=%s", name))
            $fatal(1, "burlock_model: +params=DIR is missing");
        return name;
    endfunction

    // One "name value" pair a line, '#' starts a comment line
    function automatic real parameter_value(string name);
        string path, line, key;
        int    handle;
        real   number;
        path   = {folder(), "/params.txt"};
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "burlock_model: cannot open %s", path);
        while (!$feof(handle)) begin
            line = "";
            void'($fgets(line, handle));
            if (line.len() == 0 || line[0] == "#")
                continue;
            if ($sscanf(line, "%s %f", key, number) == 2 && key == name) begin
                $fclose(handle);
                return number;
            end
        end
        $fclose(handle);
        $fatal(1, "burlock_model: no %s in %s", name, path);
        return 0.0;
    endfunction

    function automatic real option(string name, real default_value);
        real number;
        if ($value$plusargs({name, "=%f"}, number))
            return number;
        return default_value;
    endfunction

    // The loop advances at this fixed step. Charge is kept exactly, so the
    // step only sets where within it the charge lands, and halving it moves
    // the lock time by less than 0.5 %.
    function automatic real step_s();
        return option("step_s", 25e-12);
    endfunction

endpackage
