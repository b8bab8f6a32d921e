// Parameters of the real-number model, read by name from the file given as +parameters=PATH.
package model_parameters;

    function automatic real value(input string name);
        string path, key;
        integer file, count;
        real number;
        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "the model needs +parameters=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", key, number);
            if (count != 2) $fatal(1, "%s has a line that is not a name and a number", path);
            if (key == name) begin
                $fclose(file);
                return number;
            end
        end
        $fclose(file);
        $fatal(1, "%s gives no %s", path, name);
        return 0.0;
    endfunction

    // Box-Muller on the caller's seed, so every block draws its own repeatable sequence.
    task automatic gaussian(inout integer seed, output real sample);
        real first, second;
        first  = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        second = ($random(seed) & 32'h7fffffff) / 2147483648.0;
        sample = $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979 * second);
    endtask

endpackage
