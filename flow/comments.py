"""The one remover of C-style comments, for every reader of a Verilog or Liberty file.

Verilog (IEEE 1364-2005 section 3.2, and 1800 likewise) and Liberty share the rules: a
line comment starts at `//` and runs to the end of its line, a block comment runs from `/*`
to the first `*/`; neither starts inside the other (a `/*` inside a line comment opens
nothing, a `//` inside a block comment is part of it) nor inside a string literal ("...",
backslash escapes) or a Verilog escaped identifier (a backslash up to the next white space:
`\\a//b ` is one name). So the text is read once, left to right, in that order; removing one
kind of comment with a pattern and then the other is wrong wherever one holds the other's
opening (a line comment naming "cells/*.recipe" opened a block comment that swallowed the
instances after it).

Comments become blanks and every newline is kept, so a reader's line numbers stay those of
the file. An unterminated block comment is an error naming the file and the line it opens
on: the text after it is not silently dropped.
"""
from __future__ import annotations

import re


class CommentError(ValueError):
    """A block comment that never ends."""


_NEXT = re.compile(r'["\\]|//|/\*')   # where anything but plain text can start


def strip(text: str, where: str = "<text>") -> str:
    """`text` with its comments blanked (newlines kept); `where` names the file in errors."""
    out = []
    i, n = 0, len(text)
    while i < n:
        m = _NEXT.search(text, i)
        if not m:
            out.append(text[i:])
            break
        out.append(text[i:m.start()])
        i, tok = m.start(), m.group(0)
        if tok == '"':                                 # a string: copied, comments in it stay
            j = i + 1
            while j < n and text[j] != '"' and text[j] != "\n":
                j += 2 if text[j] == "\\" else 1
            j = min(j + 1, n)
        elif tok == "\\":                            # an escaped name: copied whole
            j = i + 1
            while j < n and not text[j].isspace():
                j += 1
        elif tok == "//":
            j = text.find("\n", i)
            j = n if j < 0 else j
            out.append(" " * (j - i))
            i = j
            continue
        else:                                          # /*
            j = text.find("*/", i + 2)
            if j < 0:
                line = text.count("\n", 0, i) + 1
                raise CommentError(f"{where}:{line}: a block comment (/*) opens here and never "
                                   f"ends (no */ after it)")
            body = text[i:j + 2]
            out.append("".join("\n" if ch == "\n" else " " for ch in body))
            i = j + 2
            continue
        out.append(text[i:j])
        i = j
    return "".join(out)
