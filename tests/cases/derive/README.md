Netlist folders for `tests/test_faults.py`: each is the `src` of one `faults.derive` call (the
derivation is named in the test). Written for the test; not derived from the design's netlists.

| folder | derivation | expected |
|---|---|---|
| comment_only | coldstart_no_native | error: the native model is named only in a comment |
| inline_comment_only | coldstart_no_native | error: named only in inline comments (`$ `, `;`) of device lines |
| control_only | coldstart_no_native | error: named only in a `.control` block and a `.subckt` header |
| one_device | coldstart_no_native | applies: exactly one device line holds the native model |
| continuation | coldstart_no_native | applies: the model is on a `+` continuation of a device line |
| params_comment_only | csample_quarter | error: CS_W / CS_L appear only in a comment |
| params_one_value | csample_quarter | applies: exactly one `.param` value (CS_W) changes |
