# Deliberate test bug: the committed typical Liberty is stale. Every delay
# table of pinch_spare_1 in lib/pinch_tt.lib is made 10% slower, as a Liberty
# characterised before a layout change would differ from the one built now.
import re
from pathlib import Path

path = Path("lib/pinch_tt.lib")
text = path.read_text()
start = text.index("cell (pinch_spare_1)")


def slower(match):
    numbers = re.sub(r"[-0-9.e]+", lambda value: f"{float(value.group(0)) * 1.1:.6g}", match.group(2))
    return match.group(1) + numbers


cell = re.sub(r"(cell_(?:rise|fall) \(\w+\) \{.*?values \()(.*?\);)", slower, text[start:], flags=re.S)
path.write_text(text[:start] + cell)
