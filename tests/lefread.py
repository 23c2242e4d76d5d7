"""LEF reader for tests"""


def read_lef(text):
    """Parse the single-macro LEF subset the writer emits"""
    macro = {"pins": {}, "obs": {}}
    state, pin, rects = "top", None, None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = line.rstrip(";").split()
        key = words[0]
        if key == "RECT" and rects is not None:
            rects.append(tuple(round(float(value) * 1000) for value in words[1:5]))
        elif key == "LAYER" and state in ("port", "obs"):
            rects = (pin["layers"] if state == "port" else macro["obs"]).setdefault(words[1], [])
        elif state == "top" and key in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
            macro[key] = words[1]
        elif state == "top" and key == "MACRO":
            macro["name"], state = words[1], "macro"
        elif state == "top" and line == "END LIBRARY":
            state = "done"
        elif state == "macro" and key in ("CLASS", "ORIGIN", "FOREIGN", "SYMMETRY", "SITE"):
            macro[key] = " ".join(words[1:])
        elif state == "macro" and key == "SIZE":
            macro["SIZE"] = (round(float(words[1]) * 1000), round(float(words[3]) * 1000))
        elif state == "macro" and key == "PIN":
            pin = {"layers": {}}
            macro["pins"][words[1]] = pin
            state = "pin"
        elif state == "pin" and key in ("DIRECTION", "USE", "SHAPE", "ANTENNAMODEL"):
            pin[key] = words[1]
        elif state == "pin" and key in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            assert words[2] == "LAYER" and len(words) == 4, f"unparsed LEF line {number}: {raw!r}"
            pin[key] = (float(words[1]), words[3])
        elif state == "pin" and key == "PORT":
            state = "port"
        elif state == "port" and line == "END":
            state, rects = "pin", None
        elif state == "pin" and key == "END":
            state = "macro"
        elif state == "macro" and key == "OBS":
            state = "obs"
        elif state == "obs" and line == "END":
            state, rects = "macro", None
        elif state == "macro" and key == "END" and words[1] == macro["name"]:
            state = "top"
        else:
            raise AssertionError(f"unparsed LEF line {number}: {raw!r}")
    assert state == "done", f"LEF ended inside {state}"
    return macro
