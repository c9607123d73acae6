# Model: parameter reader under both simulators

The first reader split each line with `$sscanf(line, "%s %s %s", ...)` and checked that it returned 2. Verilator returns -1 when the input ends before the third conversion, so every line of a correct file failed. Icarus, in turn, read the escape `"\r"` as the letter r, so the splitter cut `corner` into `co` and `ne`.

The reader now splits words itself, on space, tab, newline and carriage return (the latter written as 8'd13), and checks a value against the number grammar before converting it with `atoreal()`. The block checks run it on a good file with comments and odd spacing, and on a missing, garbled, doubled or three-word entry, each of which must stop the run with the name in the message.
