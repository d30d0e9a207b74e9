import re
from dataclasses import dataclass


@dataclass
class Statement:
    first: int
    last: int
    text: str
    comment: str = ""

    @property
    def tokens(self):
        return re.sub(r"\s*=\s*", "=", self.text).split()

    @property
    def keyword(self):
        tokens = self.tokens
        return tokens[0].lower() if tokens else ""


def split_comment(line):
    match = re.search(r";|\s\$\s|//", line)
    if match is None:
        return line.rstrip("\n"), ""
    return line[:match.start()], line[match.start():].rstrip("\n")


def statements(lines):
    result = []
    for index, line in enumerate(lines):
        text, comment = split_comment(line)
        stripped = text.strip()
        if stripped.startswith("+") and result and not result[-1].text.lstrip().startswith("*"):
            previous = result[-1]
            previous.text = f"{previous.text.rstrip()} {stripped[1:].strip()}"
            previous.comment = " ".join(part for part in (previous.comment, comment) if part)
            previous.last = index
            continue
        result.append(Statement(index, index, text, comment))
    return result
