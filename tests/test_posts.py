# ----------------------------------------------------------------------------
# test_posts.py : post scripts share helpers through sampled.py only
# ----------------------------------------------------------------------------
import ast
import pathlib

ANALYSIS = pathlib.Path(__file__).resolve().parents[1] / "analysis"


def imported(path):
    names = set()
    for node in ast.walk(ast.parse(path.read_text(encoding="ascii"))):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            names.add(node.module)
    return names


def test_no_post_script_imports_another():
    posts = sorted(ANALYSIS.glob("*_post.py"))
    assert len(posts) >= 4
    stems = {path.stem for path in posts}
    for path in posts:
        assert not imported(path) & stems, path.name
