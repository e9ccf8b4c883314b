import sys

# The 29 copies of benches/op.sp, from V(FOLDA) - 100 mV to V(FOLDA) + 40 mV in 5 mV steps.
OFFSETS_MV = range(-100, 45, 5)


def copies():
    lines = []
    for index, offset in enumerate(OFFSETS_MV):
        lines.append(f"ecopy{index} copy_drive{index} 0 xdut.xamp.xcore.folda 0 1")
        lines.append(f"vcopy{index} copy_drive{index} copy_drain{index} {-offset / 1000:g}")
        lines.append(f"xcopy{index} copy_drain{index} copy_gate 0 copy_stack")
    return lines


if __name__ == "__main__":
    sys.stdout.write("\n".join(copies()) + "\n")
