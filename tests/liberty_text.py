"""Shared by the Liberty writer's tests: the body of one group of a rendered Liberty text."""


def group(text, head):
    """The body of the first group that starts with head (the text between its braces)."""
    start = text.index(head)
    depth, at = 0, text.index("{", start)
    for end in range(at, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            return text[at + 1:end]
    raise AssertionError(f"{head} never closes")
