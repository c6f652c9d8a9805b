# Corner fits

The three JSON files are generated. `benches/model.py` writes each as `fit.json` in its run folder during `signoff sim signoff/westrim.toml model --corner CORNER`, and the files here are copies from the runs at tt, ss and ff. `model/select_codes.py` reads them and generates `model/codes.py`, the register defaults of the pump codes. To renew them, run the model bench at the three corners, copy each `fit.json` here under its corner's name, and run `python3 model/select_codes.py`.
