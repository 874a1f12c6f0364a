// =============================================================================
// model_parameters.sv  parameter file reader of the chain model
// =============================================================================

`timescale 1ns / 1ps

package model_parameters;

    // Every entry is required, because a misspelt name that fell back to a
    // default would give a record that looks valid and is not.
    function automatic real lookup(input string name);
        string  path;
        string  line;
        string  key;
        real    value;
        real    result;
        integer file;
        integer count;
        bit     found;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "model: no +model_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open %s", path);

        found  = 0;
        result = 0.0;
        while (!$feof(file)) begin
            line  = "";
            count = $fgets(line, file);
            if (count > 0 && $sscanf(line, "%s %f", key, value) == 2 && key == name) begin
                result = value;
                found  = 1;
            end
        end
        $fclose(file);

        if (!found)
            $fatal(1, "model: %s has no entry %s", path, name);
        return result;
    endfunction

    // thermal voltage in mV
    function automatic real thermal_mv(input real celsius);
        return 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19 * 1.0e3;
    endfunction

endpackage
